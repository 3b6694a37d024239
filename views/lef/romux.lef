# romux cell abstracts, written by romux/lef.py from the library GDS; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

PROPERTYDEFINITIONS
  PIN romux_diff_pair STRING ;
END PROPERTYDEFINITIONS

SITE romux_dh
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END romux_dh

MACRO romux_aoimux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN romux_aoimux2_1 0 0 ;
  SIZE 8.16 BY 7.56 ;
  SYMMETRY X Y ;
  SITE romux_dh ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.226 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 0.4 2.505 1.66 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.226 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 0.4 2.985 1.66 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.389 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.695 0.4 4.905 1.66 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.615 4.92 6.825 6.69 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.16 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.16 0.22 ;
        RECT 0 7.34 8.16 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.375 1.4 0.585 2.245 ;
      RECT 0.855 0.22 1.065 1.17 ;
      RECT 0.855 2.23 1.065 3.17 ;
      RECT 1.365 0.57 1.575 1.3 ;
      RECT 1.365 2.23 1.575 3.56 ;
      RECT 1.875 0.57 2.085 1.825 ;
      RECT 1.875 2.23 2.085 3.17 ;
      RECT 3.255 0.57 3.465 3.17 ;
      RECT 3.765 0.57 3.975 1.3 ;
      RECT 3.765 2.23 3.975 3.17 ;
      RECT 4.275 0.22 4.485 1.17 ;
      RECT 4.275 2.23 4.485 3.17 ;
      RECT 5.175 0.22 5.385 0.88 ;
      RECT 5.175 2.525 5.385 3.56 ;
      RECT 5.685 0.62 5.895 3.125 ;
      RECT 6.135 5.47 6.345 5.915 ;
      RECT 6.615 4.45 6.825 4.92 ;
      RECT 6.615 6.69 6.825 6.99 ;
      RECT 7.125 4 7.335 5.39 ;
      RECT 7.125 6.39 7.335 7.34 ;
    LAYER Metal2 ;
      RECT 0.335 2 5.935 2.2 ;
      RECT 0.815 2.84 4.015 3.04 ;
      RECT 1.835 1.58 3.505 1.78 ;
      RECT 3.215 2.42 6.14 2.62 ;
      RECT 6.14 2.375 6.34 5.915 ;
      RECT 6.34 2.42 6.385 2.62 ;
  END
END romux_aoimux2_1

MACRO romux_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN romux_fill_1 0 0 ;
  SIZE 0.48 BY 7.56 ;
  SYMMETRY X Y ;
  SITE romux_dh ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.48 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.48 0.22 ;
        RECT 0 7.34 0.48 7.78 ;
    END
  END VSS
END romux_fill_1

MACRO romux_fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN romux_fill_2 0 0 ;
  SIZE 0.96 BY 7.56 ;
  SYMMETRY X Y ;
  SITE romux_dh ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.96 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
        RECT 0 7.34 0.96 7.78 ;
    END
  END VSS
END romux_fill_2

MACRO romux_fill_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN romux_fill_4 0 0 ;
  SIZE 1.92 BY 7.56 ;
  SYMMETRY X Y ;
  SITE romux_dh ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0 7.34 1.92 7.78 ;
    END
  END VSS
END romux_fill_4

MACRO romux_fsmux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN romux_fsmux2_1 0 0 ;
  SIZE 10.56 BY 7.56 ;
  SYMMETRY X Y ;
  SITE romux_dh ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.182 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 0.4 3.465 1.22 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.182 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 0.4 3.945 1.22 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.377 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.615 0.4 6.825 1.22 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.015 4.92 9.225 6.69 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 10.56 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.56 0.22 ;
        RECT 0 7.34 10.56 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.375 0.96 0.585 2.245 ;
      RECT 0.855 0.22 1.065 0.78 ;
      RECT 0.855 2.795 1.065 3.37 ;
      RECT 1.675 0.52 1.885 1.08 ;
      RECT 1.675 2.87 1.885 3.56 ;
      RECT 2.495 0.52 2.705 1.825 ;
      RECT 2.495 2.795 2.705 3.37 ;
      RECT 4.215 0.52 4.425 3.13 ;
      RECT 5.035 0.52 5.245 1.08 ;
      RECT 5.035 2.795 5.245 3.37 ;
      RECT 5.855 0.22 6.065 0.78 ;
      RECT 5.855 2.375 6.065 3.13 ;
      RECT 7.095 0.22 7.305 0.78 ;
      RECT 7.095 2.845 7.305 3.56 ;
      RECT 7.915 0.52 8.125 3.105 ;
      RECT 8.535 5.47 8.745 5.915 ;
      RECT 9.015 4.45 9.225 4.92 ;
      RECT 9.015 6.69 9.225 6.99 ;
      RECT 9.835 4 10.045 5.39 ;
      RECT 9.835 6.39 10.045 7.34 ;
    LAYER Metal2 ;
      RECT 0.335 2 8.165 2.2 ;
      RECT 0.815 2.84 5.285 3.04 ;
      RECT 2.455 1.58 4.465 1.78 ;
      RECT 4.175 2.42 8.54 2.62 ;
      RECT 8.54 2.375 8.74 5.915 ;
      RECT 8.74 2.42 8.785 2.62 ;
  END
END romux_fsmux2_1

MACRO romux_keeper_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN romux_keeper_1 0 0 ;
  SIZE 4.32 BY 7.56 ;
  SYMMETRY X Y ;
  SITE romux_dh ;
  PIN Z
    DIRECTION INOUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.098 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.4 0.585 1.68 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0 7.34 4.32 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.375 1.68 0.585 1.825 ;
      RECT 0.855 0.22 1.065 0.78 ;
      RECT 0.855 2.845 1.065 3.56 ;
      RECT 1.365 0.52 1.575 0.985 ;
      RECT 1.365 0.985 1.815 1.195 ;
      RECT 1.365 1.195 1.575 3.105 ;
      RECT 1.815 0.96 2.025 1.22 ;
      RECT 2.295 0.52 2.505 3.18 ;
      RECT 3.735 0.22 3.945 0.78 ;
      RECT 3.735 2.92 3.945 3.56 ;
    LAYER Metal2 ;
      RECT 0.335 1.58 2.545 1.78 ;
  END
END romux_keeper_1

MACRO romux_sclmux2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN romux_sclmux2 0 0 ;
  SIZE 10.56 BY 7.56 ;
  SYMMETRY X Y ;
  SITE romux_dh ;
  PIN A0_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PROPERTY romux_diff_pair "A0" ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.13 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 4.18 0.585 5.9 ;
    END
  END A0_P
  PIN A0_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PROPERTY romux_diff_pair "A0" ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.13 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 4.18 2.505 5.9 ;
    END
  END A0_N
  PIN A1_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PROPERTY romux_diff_pair "A1" ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.13 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.695 4.18 4.905 5.9 ;
    END
  END A1_P
  PIN A1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PROPERTY romux_diff_pair "A1" ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.13 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 4.18 2.985 5.9 ;
    END
  END A1_N
  PIN S_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PROPERTY romux_diff_pair "S" ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.095 4.18 7.305 6.6 ;
    END
  END S_P
  PIN S_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PROPERTY romux_diff_pair "S" ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.655 4.18 5.865 6.6 ;
    END
  END S_N
  PIN X_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PROPERTY romux_diff_pair "X" ;
    PORT
      LAYER Metal1 ;
        RECT 1.875 5.04 2.085 6.56 ;
    END
  END X_P
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PROPERTY romux_diff_pair "X" ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 5.46 1.065 6.56 ;
    END
  END X_N
  PIN VBN1
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.065 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0 0.32 10.56 0.52 ;
        RECT 0 7.04 10.56 7.24 ;
    END
  END VBN1
  PIN VBN2
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.065 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0 0.74 10.56 0.94 ;
        RECT 0 6.62 10.56 6.82 ;
    END
  END VBN2
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0 1.16 10.56 1.36 ;
        RECT 0 6.2 10.56 6.4 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 10.56 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.56 0.22 ;
        RECT 0 7.34 10.56 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.855 5.315 1.065 5.46 ;
      RECT 0.855 6.56 1.065 7.03 ;
      RECT 1.365 5.735 1.575 7.03 ;
      RECT 1.875 4.895 2.085 5.04 ;
      RECT 1.875 6.56 2.085 7.03 ;
      RECT 2.435 2.01 2.645 3.18 ;
      RECT 3.125 1.115 3.335 2.74 ;
      RECT 3.255 4.895 3.465 7.03 ;
      RECT 3.765 4.475 3.975 7.03 ;
      RECT 3.815 2.92 4.025 3.56 ;
      RECT 4.275 5.315 4.485 7.03 ;
      RECT 5.175 5.735 5.385 7.04 ;
      RECT 6.535 2.01 6.745 3.18 ;
      RECT 6.555 5.315 6.765 7.04 ;
      RECT 7.225 1.115 7.435 2.74 ;
      RECT 7.915 2.92 8.125 3.56 ;
      RECT 7.935 4.475 8.145 7.04 ;
      RECT 8.535 4.895 8.745 6.4 ;
      RECT 9.015 5.315 9.225 6.94 ;
      RECT 9.835 4.895 10.045 6.4 ;
      RECT 9.835 6.68 10.045 7.34 ;
    LAYER Metal2 ;
      RECT 0.815 2.42 2.685 2.62 ;
      RECT 0.815 5.36 4.525 5.56 ;
      RECT 0.86 2.62 1.06 5.36 ;
      RECT 1.325 5.78 5.425 5.98 ;
      RECT 1.835 2.84 6.785 3.04 ;
      RECT 1.835 4.94 3.505 5.14 ;
      RECT 1.88 3.04 2.08 4.94 ;
      RECT 3.725 4.52 8.185 4.72 ;
      RECT 6.515 5.36 9.265 5.56 ;
      RECT 8.28 4.94 9 5.14 ;
      RECT 9.58 4.94 10.3 5.14 ;
    LAYER Metal3 ;
      RECT 8.54 0.695 8.74 6.865 ;
      RECT 9.19 1.115 9.39 6.445 ;
      RECT 9.84 0.275 10.04 7.285 ;
  END
END romux_sclmux2

MACRO romux_tbufn_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN romux_tbufn_1 0 0 ;
  SIZE 5.76 BY 7.56 ;
  SYMMETRY X Y ;
  SITE romux_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.163 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.4 0.585 1.42 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.308 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 0.4 3.945 1.92 ;
    END
  END TE_B
  PIN X
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.115 4.62 3.325 6.69 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 0 7.34 5.76 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.855 0.22 1.065 0.88 ;
      RECT 0.855 2.525 1.065 3.56 ;
      RECT 1.365 0.62 1.575 3.125 ;
      RECT 2.295 1.49 2.505 1.92 ;
      RECT 2.295 2.17 2.505 3.56 ;
      RECT 2.295 5.315 2.505 6.16 ;
      RECT 2.295 6.39 2.505 7.34 ;
      RECT 3.115 2.17 3.325 3.11 ;
      RECT 3.115 4.475 3.325 4.62 ;
      RECT 3.115 6.69 3.325 6.99 ;
      RECT 3.735 5.315 3.945 6.16 ;
      RECT 4.215 0.22 4.425 0.88 ;
      RECT 4.215 2.525 4.425 3.56 ;
      RECT 4.725 0.62 4.935 3.125 ;
    LAYER Metal2 ;
      RECT 1.325 1.58 2.545 1.78 ;
      RECT 2.255 5.36 2.545 5.56 ;
      RECT 2.3 1.78 2.5 5.36 ;
      RECT 2.3 5.56 2.5 5.605 ;
      RECT 3.075 2.84 3.365 3.04 ;
      RECT 3.075 4.52 3.365 4.72 ;
      RECT 3.12 2.795 3.32 2.84 ;
      RECT 3.12 3.04 3.32 4.52 ;
      RECT 3.12 4.72 3.32 4.765 ;
      RECT 3.695 5.36 4.975 5.56 ;
      RECT 4.685 2.84 4.975 3.04 ;
      RECT 4.73 2.795 4.93 2.84 ;
      RECT 4.73 3.04 4.93 5.36 ;
      RECT 4.73 5.56 4.93 5.605 ;
  END
END romux_tbufn_1

MACRO romux_tgmux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN romux_tgmux2_1 0 0 ;
  SIZE 9.6 BY 7.56 ;
  SYMMETRY X Y ;
  SITE romux_dh ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.163 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.4 0.585 1.42 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.163 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.135 0.4 6.345 1.42 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.325 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.135 2.03 6.345 3.38 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.055 4.92 8.265 6.69 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 9.6 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.6 0.22 ;
        RECT 0 7.34 9.6 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.855 0.22 1.065 0.88 ;
      RECT 0.855 2.525 1.065 3.56 ;
      RECT 1.365 0.62 1.575 3.125 ;
      RECT 1.875 0.62 2.085 3.125 ;
      RECT 2.295 1.16 2.505 1.825 ;
      RECT 2.295 2.03 2.505 3.085 ;
      RECT 2.775 1.535 2.985 2.665 ;
      RECT 3.735 1.535 3.945 3.085 ;
      RECT 4.215 1.16 4.425 1.825 ;
      RECT 4.215 2.03 4.425 2.665 ;
      RECT 4.695 0.62 4.905 3.125 ;
      RECT 5.205 0.62 5.415 3.125 ;
      RECT 5.715 0.22 5.925 0.88 ;
      RECT 5.715 2.525 5.925 3.56 ;
      RECT 6.615 0.62 6.825 3.125 ;
      RECT 7.125 0.22 7.335 0.88 ;
      RECT 7.125 2.525 7.335 3.56 ;
      RECT 7.575 5.47 7.785 5.915 ;
      RECT 8.055 4.45 8.265 4.92 ;
      RECT 8.055 6.69 8.265 6.99 ;
      RECT 8.565 4 8.775 5.39 ;
      RECT 8.565 6.39 8.775 7.34 ;
    LAYER Metal2 ;
      RECT 1.835 2 7.58 2.2 ;
      RECT 2.255 1.58 3.025 1.78 ;
      RECT 2.255 2.84 6.385 3.04 ;
      RECT 2.735 2.42 6.865 2.62 ;
      RECT 3.695 1.58 4.465 1.78 ;
      RECT 7.58 1.955 7.78 5.915 ;
      RECT 7.78 2 7.825 2.2 ;
  END
END romux_tgmux2_1

MACRO romux_tgmux2_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN romux_tgmux2_2 0 0 ;
  SIZE 10.08 BY 7.56 ;
  SYMMETRY X Y ;
  SITE romux_dh ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.163 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.4 0.585 1.42 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.163 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.135 0.4 6.345 1.42 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.325 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.135 2.03 6.345 3.38 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.565 4.92 8.775 6.69 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 10.08 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.08 0.22 ;
        RECT 0 7.34 10.08 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.855 0.22 1.065 0.88 ;
      RECT 0.855 2.525 1.065 3.56 ;
      RECT 1.365 0.62 1.575 3.125 ;
      RECT 1.875 0.62 2.085 3.125 ;
      RECT 2.295 1.16 2.505 1.825 ;
      RECT 2.295 2.03 2.505 3.085 ;
      RECT 2.775 1.535 2.985 2.665 ;
      RECT 3.735 1.535 3.945 3.085 ;
      RECT 4.215 1.16 4.425 1.825 ;
      RECT 4.215 2.03 4.425 2.665 ;
      RECT 4.695 0.62 4.905 3.125 ;
      RECT 5.205 0.62 5.415 3.125 ;
      RECT 5.715 0.22 5.925 0.88 ;
      RECT 5.715 2.525 5.925 3.56 ;
      RECT 6.615 0.62 6.825 3.125 ;
      RECT 7.125 0.22 7.335 0.88 ;
      RECT 7.125 2.525 7.335 3.56 ;
      RECT 7.575 5.47 7.785 5.915 ;
      RECT 8.055 4 8.265 5.39 ;
      RECT 8.055 6.39 8.265 7.34 ;
      RECT 8.565 4.45 8.775 4.92 ;
      RECT 8.565 6.69 8.775 6.99 ;
      RECT 9.075 4 9.285 5.39 ;
      RECT 9.075 6.39 9.285 7.34 ;
    LAYER Metal2 ;
      RECT 1.835 2 7.58 2.2 ;
      RECT 2.255 1.58 3.025 1.78 ;
      RECT 2.255 2.84 6.385 3.04 ;
      RECT 2.735 2.42 6.865 2.62 ;
      RECT 3.695 1.58 4.465 1.78 ;
      RECT 7.58 1.955 7.78 5.915 ;
      RECT 7.78 2 7.825 2.2 ;
  END
END romux_tgmux2_2

MACRO romux_tgmux2_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN romux_tgmux2_4 0 0 ;
  SIZE 11.04 BY 7.56 ;
  SYMMETRY X Y ;
  SITE romux_dh ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.163 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.4 0.585 1.42 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.163 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.135 0.4 6.345 1.42 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.325 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.135 2.03 6.345 3.38 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.565 4.92 8.775 6.69 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 11.04 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 11.04 0.22 ;
        RECT 0 7.34 11.04 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.855 0.22 1.065 0.88 ;
      RECT 0.855 2.525 1.065 3.56 ;
      RECT 1.365 0.62 1.575 3.125 ;
      RECT 1.875 0.62 2.085 3.125 ;
      RECT 2.295 1.16 2.505 1.825 ;
      RECT 2.295 2.03 2.505 3.085 ;
      RECT 2.775 1.535 2.985 2.665 ;
      RECT 3.735 1.535 3.945 3.085 ;
      RECT 4.215 1.16 4.425 1.825 ;
      RECT 4.215 2.03 4.425 2.665 ;
      RECT 4.695 0.62 4.905 3.125 ;
      RECT 5.205 0.62 5.415 3.125 ;
      RECT 5.715 0.22 5.925 0.88 ;
      RECT 5.715 2.525 5.925 3.56 ;
      RECT 6.615 0.62 6.825 3.125 ;
      RECT 7.125 0.22 7.335 0.88 ;
      RECT 7.125 2.525 7.335 3.56 ;
      RECT 7.575 5.47 7.785 5.915 ;
      RECT 8.055 4 8.265 5.39 ;
      RECT 8.055 6.39 8.265 7.34 ;
      RECT 8.565 4.45 8.775 4.92 ;
      RECT 8.565 6.69 8.775 6.99 ;
      RECT 8.775 6 9.585 6.21 ;
      RECT 9.075 4 9.285 5.39 ;
      RECT 9.075 6.39 9.285 7.34 ;
      RECT 9.585 4.45 9.795 6.99 ;
      RECT 10.095 4 10.305 5.39 ;
      RECT 10.095 6.39 10.305 7.34 ;
    LAYER Metal2 ;
      RECT 1.835 2 7.58 2.2 ;
      RECT 2.255 1.58 3.025 1.78 ;
      RECT 2.255 2.84 6.385 3.04 ;
      RECT 2.735 2.42 6.865 2.62 ;
      RECT 3.695 1.58 4.465 1.78 ;
      RECT 7.58 1.955 7.78 5.915 ;
      RECT 7.78 2 7.825 2.2 ;
  END
END romux_tgmux2_4

MACRO romux_tinvn_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN romux_tinvn_1 0 0 ;
  SIZE 3.84 BY 7.56 ;
  SYMMETRY X Y ;
  SITE romux_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.242 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.4 0.585 1.92 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.308 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 0.4 2.025 1.92 ;
    END
  END TE_B
  PIN Y
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.195 4.62 1.405 6.69 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0 7.34 3.84 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.375 2.17 0.585 3.56 ;
      RECT 0.375 5.315 0.585 6.16 ;
      RECT 0.375 6.39 0.585 7.34 ;
      RECT 1.195 2.17 1.405 3.11 ;
      RECT 1.195 4.475 1.405 4.62 ;
      RECT 1.195 6.69 1.405 6.99 ;
      RECT 1.815 5.315 2.025 6.16 ;
      RECT 2.295 0.22 2.505 0.88 ;
      RECT 2.295 2.525 2.505 3.56 ;
      RECT 2.805 0.62 3.015 3.125 ;
    LAYER Metal2 ;
      RECT 0.335 1.58 0.625 1.78 ;
      RECT 0.335 5.36 0.625 5.56 ;
      RECT 0.38 1.78 0.58 5.36 ;
      RECT 0.38 5.56 0.58 5.605 ;
      RECT 1.155 2.84 1.445 3.04 ;
      RECT 1.155 4.52 1.445 4.72 ;
      RECT 1.2 2.795 1.4 2.84 ;
      RECT 1.2 3.04 1.4 4.52 ;
      RECT 1.2 4.72 1.4 4.765 ;
      RECT 1.775 5.36 3.055 5.56 ;
      RECT 2.765 2.84 3.055 3.04 ;
      RECT 2.81 2.795 3.01 2.84 ;
      RECT 2.81 3.04 3.01 5.36 ;
      RECT 2.81 5.56 3.01 5.605 ;
  END
END romux_tinvn_1

END LIBRARY
