# palet_bank: block LEF written by palet.tiler (python -m palet.tiler --views)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO palet_bank
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN palet_bank 0 0 ;
  SIZE 218.880 BY 60.480 ;
  SYMMETRY X Y ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.255 0.000 3.465 0.600 ;
    END
  END CLK
  PIN OE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 204.375 0.000 204.585 0.600 ;
    END
  END OE
  PIN OUT[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 218.280 4.935 218.880 5.145 ;
    END
  END OUT[0]
  PIN OUT[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 218.280 12.495 218.880 12.705 ;
    END
  END OUT[1]
  PIN OUT[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 218.280 20.055 218.880 20.265 ;
    END
  END OUT[2]
  PIN OUT[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 218.280 27.615 218.880 27.825 ;
    END
  END OUT[3]
  PIN OUT[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 218.280 35.175 218.880 35.385 ;
    END
  END OUT[4]
  PIN OUT[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 218.280 42.735 218.880 42.945 ;
    END
  END OUT[5]
  PIN OUT[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 218.280 50.295 218.880 50.505 ;
    END
  END OUT[6]
  PIN OUT[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 218.280 57.855 218.880 58.065 ;
    END
  END OUT[7]
  PIN RE[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.835 0.600 3.045 ;
    END
  END RE[0]
  PIN RE[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 40.635 0.600 40.845 ;
    END
  END RE[10]
  PIN RE[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 42.315 0.600 42.525 ;
    END
  END RE[11]
  PIN RE[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 48.195 0.600 48.405 ;
    END
  END RE[12]
  PIN RE[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 49.875 0.600 50.085 ;
    END
  END RE[13]
  PIN RE[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 55.755 0.600 55.965 ;
    END
  END RE[14]
  PIN RE[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 57.435 0.600 57.645 ;
    END
  END RE[15]
  PIN RE[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 4.515 0.600 4.725 ;
    END
  END RE[1]
  PIN RE[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 10.395 0.600 10.605 ;
    END
  END RE[2]
  PIN RE[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 12.075 0.600 12.285 ;
    END
  END RE[3]
  PIN RE[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 17.955 0.600 18.165 ;
    END
  END RE[4]
  PIN RE[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 19.635 0.600 19.845 ;
    END
  END RE[5]
  PIN RE[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 25.515 0.600 25.725 ;
    END
  END RE[6]
  PIN RE[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 27.195 0.600 27.405 ;
    END
  END RE[7]
  PIN RE[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 33.075 0.600 33.285 ;
    END
  END RE[8]
  PIN RE[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 34.755 0.600 34.965 ;
    END
  END RE[9]
  PIN WBL[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.095 0.000 7.305 0.600 ;
    END
  END WBL[0]
  PIN WBL[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 32.055 0.000 32.265 0.600 ;
    END
  END WBL[1]
  PIN WBL[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 57.015 0.000 57.225 0.600 ;
    END
  END WBL[2]
  PIN WBL[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 81.975 0.000 82.185 0.600 ;
    END
  END WBL[3]
  PIN WBL[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 106.935 0.000 107.145 0.600 ;
    END
  END WBL[4]
  PIN WBL[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 131.895 0.000 132.105 0.600 ;
    END
  END WBL[5]
  PIN WBL[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 156.855 0.000 157.065 0.600 ;
    END
  END WBL[6]
  PIN WBL[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 181.815 0.000 182.025 0.600 ;
    END
  END WBL[7]
  PIN WE[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.315 0.600 0.525 ;
    END
  END WE[0]
  PIN WE[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 38.115 0.600 38.325 ;
    END
  END WE[10]
  PIN WE[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 44.835 0.600 45.045 ;
    END
  END WE[11]
  PIN WE[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 45.675 0.600 45.885 ;
    END
  END WE[12]
  PIN WE[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 52.395 0.600 52.605 ;
    END
  END WE[13]
  PIN WE[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 53.235 0.600 53.445 ;
    END
  END WE[14]
  PIN WE[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 59.955 0.600 60.165 ;
    END
  END WE[15]
  PIN WE[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 7.035 0.600 7.245 ;
    END
  END WE[1]
  PIN WE[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 7.875 0.600 8.085 ;
    END
  END WE[2]
  PIN WE[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 14.595 0.600 14.805 ;
    END
  END WE[3]
  PIN WE[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 15.435 0.600 15.645 ;
    END
  END WE[4]
  PIN WE[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 22.155 0.600 22.365 ;
    END
  END WE[5]
  PIN WE[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 22.995 0.600 23.205 ;
    END
  END WE[6]
  PIN WE[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 29.715 0.600 29.925 ;
    END
  END WE[7]
  PIN WE[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 30.555 0.600 30.765 ;
    END
  END WE[8]
  PIN WE[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 37.275 0.600 37.485 ;
    END
  END WE[9]
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.585 0.000 0.875 60.480 ;
      LAYER Metal2 ;
        RECT 218.505 0.000 218.795 60.480 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 216.260 0.000 216.700 60.480 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.085 0.000 0.375 60.480 ;
      LAYER Metal2 ;
        RECT 218.005 0.000 218.295 60.480 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 218.880 60.480 ;
    LAYER Metal2 ;
      RECT 0.000 0.700 218.880 60.480 ;
    LAYER Metal3 ;
      RECT 0.700 0.000 218.180 60.480 ;
  END
END palet_bank

END LIBRARY
