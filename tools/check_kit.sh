#!/bin/bash
# Is $PDK_ROOT/ihp-sg13g2 the kit PALET was proved with (IHP SG13G2 0.3.0)?  The kit has no
# version string, so the files PALET reads are compared with tools/kit-ihp-sg13g2-0.3.0.sha256.
# Exit 1 with the first file that is missing or differs, and what to do.
fail() { echo "error: $*" >&2; exit 1; }
here=$(cd "$(dirname "$0")" && pwd)
list="$here/kit-ihp-sg13g2-0.3.0.sha256"
[ -n "$PDK_ROOT" ] || fail "PDK_ROOT is not set: export PDK_ROOT=/opt/pdk (the folder that holds ihp-sg13g2)"
kit="$PDK_ROOT/ihp-sg13g2"
[ -d "$kit" ] || fail "$kit not found: install IHP SG13G2 0.3.0 there (or point PDK_ROOT at its parent)"
n=0
while read -r sum rel; do
    case "$sum" in ''|\#*) continue ;; esac
    n=$((n + 1))
    [ -f "$kit/$rel" ] || fail "$kit/$rel is missing: this is not IHP SG13G2 0.3.0 (install 0.3.0; PALET names it in README.md)"
    got=$(sha256sum "$kit/$rel" | cut -d' ' -f1)
    [ "$got" = "$sum" ] || fail "$kit/$rel differs from IHP SG13G2 0.3.0 (sha256 $got, expected $sum; list: $list): install 0.3.0, the kit version PALET's cells were proved with"
done < "$list"
[ $n -gt 0 ] || fail "$list holds no checksums"
echo "kit: $kit matches IHP SG13G2 0.3.0 ($n files)"
