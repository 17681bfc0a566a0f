# palet_bank: the whole 16 x 8 bank after extraction

Written by `make bank-sim-full` (`python -m palet.bank_sim --lumped-c`).

* Netlist: Magic extraction of build/bank/palet_bank_flat.gds, lumped node C, no wire R: 7408 devices, 0 R, 58334 C. Its devices were checked against the assembled schematic (count per model, total W per model and L).
* Stimulus: four words are written, alternately on rising and falling CLK edges. The clock keeps running, and each word is read back through RE and the palet_lsupen_1 column. A last read has OE low (isolation).
* Write slots 2 ns; each OUT is sampled at 95 % of its read slot (per row). A 1 must exceed 0.95 VDDH and a 0 must stay below 0.05 VDDH. The result must equal what views/palet_bank.v (Icarus) gives for the same stimulus.

| corner | read slot | VDD / VDDH | simulated | ngspice wall | writes (edge, word, data) | reads (word: expected / got) | result |
|---|---|---|---|---|---|---|---|
| tt | 3 ns | 1.2 / 3.3 V | 23.5 ns | 2936 s | rise w0=0xa5, fall w5=0x5a, rise w10=0xf0, fall w15=0x0f | w0: 0xa5/0xa5, w5: 0x5a/0x5a, w10: 0xf0/0xf0, w15: 0x0f/0x0f, w0: 0x00/0x00 | PASS |
| ss | 3 ns | 1.08 / 3.0 V | 23.5 ns | 2936 s | rise w0=0xa5, fall w5=0x5a, rise w10=0xf0, fall w15=0x0f | w0: 0xa5/0xa5, w5: 0x5a/X, w10: 0xf0/X, w15: 0x0f/X, w0: 0x00/0x00 | FAIL |
| ss | 6 ns | 1.08 / 3.0 V | 38.5 ns | 3604 s | rise w0=0xa5, fall w5=0x5a, rise w10=0xf0, fall w15=0x0f | w0: 0xa5/0xa5, w5: 0x5a/0x5a, w10: 0xf0/0xf0, w15: 0x0f/0x0f, w0: 0x00/0x00 | PASS |

The ss 3 ns run fails: when sampled at 2.85 ns, bits are still on their way. Word 5 reads 2.3 / 0.19 / 0.05 / 0.88 / 1.82 V where 0 / 3 / 0 / 3 / 3 V is due. The whole bank reads slower than the 4 x 2 slice that `make test` simulates, which passes at 3 ns.

The three runs were made by hand with the decks `make bank-sim-full` writes. The ss 6 ns run used one ngspice thread on a shared machine, hence its longer wall time.
