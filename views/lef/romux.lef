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
  SIZE 2.88 BY 7.56 ;
  SYMMETRY X Y ;
  SITE romux_dh ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.226 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.535 1.065 2.245 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.226 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 4.18 0.585 6.025 ;
      LAYER Metal2 ;
        RECT 0.335 4.94 1.565 5.14 ;
        RECT 1.365 1.57 1.845 1.86 ;
        RECT 1.365 1.86 1.565 4.94 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.389 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 1.535 2.505 2.245 ;
      LAYER Metal2 ;
        RECT 1.295 5.36 2.21 5.56 ;
        RECT 2.01 2 2.5 2.2 ;
        RECT 2.01 2.2 2.21 5.36 ;
        RECT 2.3 1.57 2.5 2 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 4.38 2.025 7.04 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0 7.34 2.88 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.255 0.22 0.465 1.12 ;
      RECT 0.255 2.58 0.465 3.13 ;
      RECT 0.255 3.13 2.295 3.34 ;
      RECT 0.355 1.43 0.565 1.86 ;
      RECT 0.565 1.585 0.635 1.845 ;
      RECT 0.765 2.425 0.975 2.855 ;
      RECT 0.795 4.38 1.005 7.04 ;
      RECT 1.065 1.585 1.115 1.845 ;
      RECT 1.275 2.92 1.485 3.13 ;
      RECT 1.3 0.52 1.46 2.425 ;
      RECT 1.3 2.425 2.415 2.635 ;
      RECT 1.305 4 1.515 4.98 ;
      RECT 1.305 6.78 1.515 7.34 ;
      RECT 1.335 5.315 1.545 5.745 ;
      RECT 1.64 1.43 1.85 1.86 ;
      RECT 1.785 2.635 1.995 2.7 ;
      RECT 2.295 0.22 2.505 1.12 ;
      RECT 2.295 2.92 2.505 3.34 ;
      RECT 2.325 4 2.535 4.98 ;
      RECT 2.325 6.44 2.535 7.34 ;
      RECT 2.415 2.425 2.625 2.715 ;
      RECT 2.415 5.7 2.625 6.13 ;
    LAYER Metal2 ;
      RECT 0.36 1.57 0.56 4.52 ;
      RECT 0.36 4.52 1.045 4.72 ;
      RECT 0.77 2.425 0.97 3.925 ;
      RECT 2.42 2.425 2.62 5.99 ;
  END
END romux_aoimux2_1

MACRO romux_aoimux2_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN romux_aoimux2_2 0 0 ;
  SIZE 3.36 BY 7.56 ;
  SYMMETRY X Y ;
  SITE romux_dh ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.226 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.535 1.065 2.245 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.226 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 4.18 0.585 6.025 ;
      LAYER Metal2 ;
        RECT 0.335 4.94 1.635 5.14 ;
        RECT 1.435 1.57 1.845 1.86 ;
        RECT 1.435 1.86 1.635 4.94 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.389 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 1.535 2.505 2.245 ;
      LAYER Metal2 ;
        RECT 1.845 4.52 2.045 5.605 ;
        RECT 2.045 4.52 2.69 4.72 ;
        RECT 2.49 1.57 2.69 4.52 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 4.38 2.505 7.04 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0 7.34 3.36 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.255 0.22 0.465 1.12 ;
      RECT 0.255 2.58 0.465 3.13 ;
      RECT 0.255 3.13 2.295 3.34 ;
      RECT 0.355 1.43 0.565 1.86 ;
      RECT 0.565 1.585 0.635 1.845 ;
      RECT 0.765 2.425 0.975 2.855 ;
      RECT 0.765 4.38 0.975 7.04 ;
      RECT 1.065 1.585 1.115 1.845 ;
      RECT 1.275 2.92 1.485 3.13 ;
      RECT 1.275 4 1.485 4.98 ;
      RECT 1.275 6.78 1.485 7.34 ;
      RECT 1.3 0.52 1.46 2.425 ;
      RECT 1.3 2.425 2.895 2.635 ;
      RECT 1.335 5.315 1.545 5.745 ;
      RECT 1.545 5.315 2.05 5.605 ;
      RECT 1.64 1.43 1.85 1.86 ;
      RECT 1.785 2.635 1.995 2.7 ;
      RECT 1.785 4 1.995 4.98 ;
      RECT 1.785 6.44 1.995 7.34 ;
      RECT 2.295 0.22 2.505 1.12 ;
      RECT 2.295 2.92 2.505 3.34 ;
      RECT 2.505 1.57 2.695 1.86 ;
      RECT 2.805 4 3.015 4.98 ;
      RECT 2.805 6.44 3.015 7.34 ;
      RECT 2.895 2.425 3.105 2.715 ;
      RECT 2.895 5.7 3.105 6.13 ;
    LAYER Metal2 ;
      RECT 0.36 1.57 0.56 4.52 ;
      RECT 0.36 4.52 1.015 4.72 ;
      RECT 0.77 2.425 0.97 3.925 ;
      RECT 2.9 2.425 3.1 5.99 ;
  END
END romux_aoimux2_2

MACRO romux_aoimux2_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN romux_aoimux2_4 0 0 ;
  SIZE 4.32 BY 7.56 ;
  SYMMETRY X Y ;
  SITE romux_dh ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.226 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.535 1.065 2.245 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.226 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 4.18 0.585 6.025 ;
      LAYER Metal2 ;
        RECT 0.335 4.94 1.845 5.14 ;
        RECT 1.645 1.57 1.845 4.94 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.389 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 1.535 2.505 2.245 ;
      LAYER Metal2 ;
        RECT 1.295 5.36 3.65 5.56 ;
        RECT 3.45 1.57 3.65 5.36 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 4.38 2.505 7.04 ;
    END
  END X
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
      RECT 0.255 0.22 0.465 1.12 ;
      RECT 0.255 2.58 0.465 3.13 ;
      RECT 0.255 3.13 2.295 3.34 ;
      RECT 0.355 1.43 0.565 1.86 ;
      RECT 0.565 1.585 0.635 1.845 ;
      RECT 0.765 2.425 0.975 2.855 ;
      RECT 0.765 4.38 0.975 7.04 ;
      RECT 1.065 1.585 1.115 1.845 ;
      RECT 1.275 2.92 1.485 3.13 ;
      RECT 1.275 4 1.485 4.98 ;
      RECT 1.275 6.78 1.485 7.34 ;
      RECT 1.3 0.52 1.46 2.635 ;
      RECT 1.335 5.315 1.545 5.745 ;
      RECT 1.46 2.425 3.855 2.635 ;
      RECT 1.64 1.43 1.85 1.86 ;
      RECT 1.785 2.635 1.995 2.7 ;
      RECT 1.785 4 1.995 4.98 ;
      RECT 1.785 6.44 1.995 7.34 ;
      RECT 2.295 0.22 2.505 1.12 ;
      RECT 2.295 2.92 2.505 3.34 ;
      RECT 2.505 1.57 3.655 1.86 ;
      RECT 2.505 5.355 3.315 5.565 ;
      RECT 2.805 4 3.015 4.98 ;
      RECT 2.805 6.44 3.015 7.34 ;
      RECT 3.315 4.38 3.525 7.04 ;
      RECT 3.825 4 4.035 4.98 ;
      RECT 3.825 6.44 4.035 7.34 ;
      RECT 3.855 2.425 4.065 2.715 ;
      RECT 3.855 5.7 4.065 6.13 ;
    LAYER Metal2 ;
      RECT 0.36 1.57 0.56 4.52 ;
      RECT 0.36 4.52 1.015 4.72 ;
      RECT 0.77 2.425 0.97 3.925 ;
      RECT 3.86 2.425 4.06 5.99 ;
  END
END romux_aoimux2_4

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
  SIZE 4.32 BY 7.56 ;
  SYMMETRY X Y ;
  SITE romux_dh ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.182 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.535 1.545 2.245 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.182 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 4.18 0.585 6.025 ;
      LAYER Metal2 ;
        RECT 0.335 4.94 2.045 5.14 ;
        RECT 1.845 1.57 2.585 1.86 ;
        RECT 1.845 1.86 2.045 4.94 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.377 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 1.535 3.465 2.245 ;
      LAYER Metal2 ;
        RECT 1.775 5.36 3.65 5.56 ;
        RECT 3.45 1.57 3.65 5.36 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 4.38 2.505 7.04 ;
    END
  END X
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
      RECT 0.255 0.22 0.465 0.78 ;
      RECT 0.255 2.92 0.465 3.13 ;
      RECT 0.255 3.13 3.775 3.34 ;
      RECT 0.695 1.585 0.725 1.845 ;
      RECT 0.725 1.43 0.935 1.86 ;
      RECT 0.965 4.38 1.175 7.04 ;
      RECT 1.135 2.425 1.345 2.855 ;
      RECT 1.785 4 1.995 4.64 ;
      RECT 1.785 6.78 1.995 7.34 ;
      RECT 1.815 5.315 2.025 5.745 ;
      RECT 2.015 2.92 2.225 3.13 ;
      RECT 2.04 0.52 2.2 2.635 ;
      RECT 2.2 2.425 3.855 2.635 ;
      RECT 2.38 1.43 2.59 1.86 ;
      RECT 2.895 2.635 3.105 2.7 ;
      RECT 3.115 4 3.325 4.98 ;
      RECT 3.115 6.44 3.325 7.34 ;
      RECT 3.465 1.57 3.655 1.86 ;
      RECT 3.775 0.22 3.985 0.78 ;
      RECT 3.775 2.92 3.985 3.34 ;
      RECT 3.855 2.425 4.065 2.715 ;
      RECT 3.855 5.7 4.065 6.13 ;
    LAYER Metal2 ;
      RECT 0.73 1.57 0.93 4.52 ;
      RECT 0.73 4.52 1.215 4.72 ;
      RECT 1.14 2.425 1.34 3.925 ;
      RECT 3.86 2.425 4.06 5.99 ;
  END
END romux_fsmux2_1

MACRO romux_fsmux2_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN romux_fsmux2_2 0 0 ;
  SIZE 5.28 BY 7.56 ;
  SYMMETRY X Y ;
  SITE romux_dh ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.182 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.535 1.545 2.245 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.182 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 4.18 0.585 6.025 ;
      LAYER Metal2 ;
        RECT 0.335 4.94 2.045 5.14 ;
        RECT 1.845 1.57 2.585 1.86 ;
        RECT 1.845 1.86 2.045 4.94 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.377 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 1.535 3.465 2.245 ;
      LAYER Metal2 ;
        RECT 1.775 5.36 4.61 5.56 ;
        RECT 4.41 1.57 4.61 5.36 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 4.38 2.505 7.04 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0 7.34 5.28 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.255 0.22 0.465 0.78 ;
      RECT 0.255 2.92 0.465 3.13 ;
      RECT 0.255 3.13 3.775 3.34 ;
      RECT 0.695 1.585 0.725 1.845 ;
      RECT 0.725 1.43 0.935 1.86 ;
      RECT 0.965 4.38 1.175 7.04 ;
      RECT 1.135 2.425 1.345 2.855 ;
      RECT 1.785 4 1.995 4.64 ;
      RECT 1.785 6.78 1.995 7.34 ;
      RECT 1.815 5.315 2.025 5.745 ;
      RECT 2.015 2.92 2.225 3.13 ;
      RECT 2.04 0.52 2.2 2.635 ;
      RECT 2.2 2.425 4.815 2.635 ;
      RECT 2.38 1.43 2.59 1.86 ;
      RECT 2.505 5.89 4.335 6.1 ;
      RECT 2.805 4.38 3.015 5.5 ;
      RECT 2.805 5.5 4.035 5.71 ;
      RECT 2.805 6.28 3.825 6.49 ;
      RECT 2.805 6.49 3.015 7.04 ;
      RECT 2.895 2.635 3.105 2.7 ;
      RECT 3.315 4 3.525 4.98 ;
      RECT 3.315 6.78 3.525 7.34 ;
      RECT 3.465 1.57 4.615 1.86 ;
      RECT 3.775 0.22 3.985 0.78 ;
      RECT 3.775 2.92 3.985 3.34 ;
      RECT 3.825 4.38 4.035 5.5 ;
      RECT 3.825 6.28 4.035 7.04 ;
      RECT 4.335 4.38 4.545 7.04 ;
      RECT 4.815 2.425 5.025 2.715 ;
      RECT 4.815 5.7 5.025 6.13 ;
    LAYER Metal2 ;
      RECT 0.73 1.57 0.93 4.52 ;
      RECT 0.73 4.52 1.215 4.72 ;
      RECT 1.14 2.425 1.34 3.925 ;
      RECT 4.82 2.425 5.02 5.99 ;
  END
END romux_fsmux2_2

MACRO romux_keeper_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN romux_keeper_1 0 0 ;
  SIZE 1.44 BY 7.56 ;
  SYMMETRY X Y ;
  SITE romux_dh ;
  PIN Z
    DIRECTION INOUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.098 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 0.96 1.065 2.245 ;
      LAYER Metal2 ;
        RECT 0.98 2.41 1.18 5.605 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0 7.34 1.44 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.255 0.52 0.465 3.105 ;
      RECT 0.255 4 0.465 4.64 ;
      RECT 0.255 4.895 0.465 5.185 ;
      RECT 0.255 6.78 0.465 7.34 ;
      RECT 0.465 4.91 0.795 5.17 ;
      RECT 0.765 0.22 0.975 0.78 ;
      RECT 0.765 2.92 0.975 3.56 ;
      RECT 0.975 2.245 1.065 2.7 ;
      RECT 0.975 4.38 1.185 7.04 ;
      RECT 1.065 1.995 1.08 2.7 ;
      RECT 1.08 2.1 1.185 2.7 ;
    LAYER Metal2 ;
      RECT 0.26 2.795 0.46 5.185 ;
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
      LAYER Metal2 ;
        RECT 1.835 2.84 6.785 3.04 ;
        RECT 1.835 4.94 3.505 5.14 ;
        RECT 1.88 3.04 2.08 4.94 ;
    END
  END X_P
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PROPERTY romux_diff_pair "X" ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 5.46 1.065 6.56 ;
      LAYER Metal2 ;
        RECT 0.815 2.42 2.685 2.62 ;
        RECT 0.815 5.36 4.525 5.56 ;
        RECT 0.86 2.62 1.06 5.36 ;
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
      RECT 1.325 5.78 5.425 5.98 ;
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
  SIZE 2.88 BY 7.56 ;
  SYMMETRY X Y ;
  SITE romux_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.163 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 1.16 2.505 3.085 ;
      LAYER Metal2 ;
        RECT 2.3 2.795 2.5 5.545 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.308 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.4 0.585 3.085 ;
      LAYER Metal2 ;
        RECT 0.38 2.795 0.58 3.68 ;
        RECT 0.38 3.68 0.98 3.88 ;
        RECT 0.78 3.88 0.98 5.99 ;
    END
  END TE_B
  PIN X
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 1.535 2.025 3.085 ;
      LAYER Metal2 ;
        RECT 1.75 2.795 1.95 5.99 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0 7.34 2.88 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.385 4.435 0.595 5.285 ;
      RECT 0.385 5.285 1.575 5.495 ;
      RECT 0.385 5.495 0.595 6.94 ;
      RECT 0.585 0.425 1.49 0.635 ;
      RECT 0.775 5.7 0.985 6.16 ;
      RECT 0.895 4 1.105 5.035 ;
      RECT 0.925 2.17 1.135 3.56 ;
      RECT 0.925 6.39 1.135 7.34 ;
      RECT 1.095 1.66 1.335 1.92 ;
      RECT 1.335 1.145 1.88 1.355 ;
      RECT 1.335 1.355 1.545 3.085 ;
      RECT 1.335 4.48 1.545 4.63 ;
      RECT 1.335 4.63 1.725 4.84 ;
      RECT 1.335 4.84 1.545 5.055 ;
      RECT 1.49 0.4 1.7 0.66 ;
      RECT 1.575 5.26 1.785 5.52 ;
      RECT 1.725 4.435 1.935 5.035 ;
      RECT 1.745 2.17 1.815 3.085 ;
      RECT 1.745 3.085 1.955 3.11 ;
      RECT 1.745 5.7 1.955 6.99 ;
      RECT 1.88 0.62 2.09 1.355 ;
      RECT 2.235 4 2.445 5.035 ;
      RECT 2.295 5.255 2.505 5.83 ;
      RECT 2.39 0.22 2.6 0.88 ;
    LAYER Metal2 ;
      RECT 1.34 2.375 1.54 5.055 ;
  END
END romux_tbufn_1

MACRO romux_tbufn_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN romux_tbufn_2 0 0 ;
  SIZE 4.32 BY 7.56 ;
  SYMMETRY X Y ;
  SITE romux_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.163 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 1.535 3.945 2.245 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.454 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 5.315 3.945 6.025 ;
      LAYER Metal2 ;
        RECT 2.335 1.58 2.625 1.78 ;
        RECT 2.38 1.78 2.58 3.88 ;
        RECT 2.58 3.68 3.94 3.88 ;
        RECT 3.74 3.88 3.94 5.955 ;
    END
  END TE_B
  PIN X
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 4.475 2.025 5.38 ;
      LAYER Metal2 ;
        RECT 1.48 2.795 1.68 3.68 ;
        RECT 1.48 3.68 2.02 3.88 ;
        RECT 1.82 3.88 2.02 5.525 ;
    END
  END X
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
      RECT 0.375 1.055 0.585 2.245 ;
      RECT 0.455 2.505 0.665 3.56 ;
      RECT 0.455 5.275 1.815 5.38 ;
      RECT 0.455 5.38 2.025 5.485 ;
      RECT 0.455 5.485 0.665 6.99 ;
      RECT 0.96 5.665 1.275 5.955 ;
      RECT 0.965 1.975 1.985 2.185 ;
      RECT 0.965 2.185 1.175 3.11 ;
      RECT 0.965 6.215 1.985 6.425 ;
      RECT 0.965 6.425 1.175 6.99 ;
      RECT 1.475 2.505 1.685 3.105 ;
      RECT 1.475 6.69 1.685 7.34 ;
      RECT 1.73 1.535 1.94 1.56 ;
      RECT 1.73 1.56 2.375 1.77 ;
      RECT 1.73 1.77 1.94 1.795 ;
      RECT 1.815 5.485 2.025 5.525 ;
      RECT 1.985 1.975 2.195 3.11 ;
      RECT 1.985 6.215 2.195 6.99 ;
      RECT 2.025 5.275 2.705 5.485 ;
      RECT 2.375 1.535 2.585 1.825 ;
      RECT 2.495 2.17 2.705 3.56 ;
      RECT 2.495 5.485 2.705 6.99 ;
      RECT 2.635 1.055 3.005 1.315 ;
      RECT 2.675 4.835 2.885 4.86 ;
      RECT 2.675 4.86 3.065 5.07 ;
      RECT 2.675 5.07 2.885 5.095 ;
      RECT 3.005 0.62 3.215 3.125 ;
      RECT 3.065 4.435 3.275 6.94 ;
      RECT 3.515 0.22 3.725 0.88 ;
      RECT 3.515 2.525 3.725 3.56 ;
      RECT 3.575 4 3.785 5.035 ;
      RECT 3.575 6.68 3.785 7.34 ;
      RECT 3.945 5.665 4.05 5.955 ;
    LAYER Metal2 ;
      RECT 0.38 1.955 0.58 3.68 ;
      RECT 0.38 3.68 1.07 3.88 ;
      RECT 1.07 3.68 1.27 5.955 ;
  END
END romux_tbufn_2

MACRO romux_tgmux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN romux_tgmux2_1 0 0 ;
  SIZE 3.36 BY 7.56 ;
  SYMMETRY X Y ;
  SITE romux_dh ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.163 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.535 0.585 2.245 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.163 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 5.315 0.585 6.025 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.325 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 1.535 2.505 2.245 ;
      LAYER Metal2 ;
        RECT 1.62 5.7 1.82 5.745 ;
        RECT 1.62 5.745 1.82 5.99 ;
        RECT 1.82 5.745 2.5 5.945 ;
        RECT 2.3 1.57 2.5 5.745 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 4.38 2.985 7.04 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0 7.34 3.36 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.23 0.22 0.44 0.78 ;
      RECT 0.23 2.58 0.44 3.56 ;
      RECT 0.23 4 0.44 4.98 ;
      RECT 0.23 6.78 0.44 7.34 ;
      RECT 0.765 0.52 0.925 3.18 ;
      RECT 0.765 4.38 0.925 7.04 ;
      RECT 1.25 2.795 1.46 3.085 ;
      RECT 1.25 4.475 1.46 5.02 ;
      RECT 1.275 0.52 1.435 2.795 ;
      RECT 1.275 3.085 1.435 3.18 ;
      RECT 1.275 4.38 1.435 4.475 ;
      RECT 1.275 5.02 1.435 7.04 ;
      RECT 1.46 4.86 2.29 5.02 ;
      RECT 1.615 1.09 1.785 1.35 ;
      RECT 1.615 5.2 1.935 5.49 ;
      RECT 1.615 5.7 1.825 6.47 ;
      RECT 1.76 2.795 1.97 3.085 ;
      RECT 1.785 0.52 1.945 2.795 ;
      RECT 1.785 3.085 1.945 3.18 ;
      RECT 2.265 4 2.475 4.64 ;
      RECT 2.265 5.715 2.475 5.975 ;
      RECT 2.265 6.78 2.475 7.34 ;
      RECT 2.27 0.22 2.48 0.78 ;
      RECT 2.27 2.58 2.48 3.56 ;
      RECT 2.29 4.86 2.45 5.715 ;
    LAYER Metal2 ;
      RECT 1.21 2.84 1.5 3.04 ;
      RECT 1.21 4.52 1.5 4.72 ;
      RECT 1.255 3.04 1.455 4.52 ;
      RECT 1.62 4.94 1.82 5.49 ;
      RECT 1.72 2.84 1.82 3.04 ;
      RECT 1.765 3.04 1.82 4.94 ;
      RECT 1.82 2.84 2.01 3.04 ;
      RECT 1.82 3.04 1.965 5.14 ;
  END
END romux_tgmux2_1

MACRO romux_tgmux2_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN romux_tgmux2_2 0 0 ;
  SIZE 3.84 BY 7.56 ;
  SYMMETRY X Y ;
  SITE romux_dh ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.163 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.535 0.585 2.245 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.163 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 5.315 0.585 6.025 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.325 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 1.535 2.505 2.245 ;
      LAYER Metal2 ;
        RECT 1.62 5.7 1.82 5.745 ;
        RECT 1.62 5.745 1.82 5.99 ;
        RECT 1.82 5.745 2.5 5.945 ;
        RECT 2.3 1.57 2.5 5.745 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 4.38 2.985 7.04 ;
    END
  END X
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
      RECT 0.23 0.22 0.44 0.78 ;
      RECT 0.23 2.58 0.44 3.56 ;
      RECT 0.23 4 0.44 4.98 ;
      RECT 0.23 6.78 0.44 7.34 ;
      RECT 0.765 0.52 0.925 3.18 ;
      RECT 0.765 4.38 0.925 7.04 ;
      RECT 1.25 2.795 1.46 3.085 ;
      RECT 1.25 4.475 1.46 5.02 ;
      RECT 1.275 0.52 1.435 2.795 ;
      RECT 1.275 3.085 1.435 3.18 ;
      RECT 1.275 4.38 1.435 4.475 ;
      RECT 1.275 5.02 1.435 7.04 ;
      RECT 1.46 4.86 2.29 5.02 ;
      RECT 1.615 1.09 1.785 1.35 ;
      RECT 1.615 5.2 1.935 5.49 ;
      RECT 1.615 5.7 1.825 6.47 ;
      RECT 1.76 2.795 1.97 3.085 ;
      RECT 1.785 0.52 1.945 2.795 ;
      RECT 1.785 3.085 1.945 3.18 ;
      RECT 2.265 4 2.475 4.64 ;
      RECT 2.265 5.715 2.475 5.975 ;
      RECT 2.265 6.78 2.475 7.34 ;
      RECT 2.27 0.22 2.48 0.78 ;
      RECT 2.27 2.58 2.48 3.56 ;
      RECT 2.29 4.86 2.45 5.715 ;
      RECT 3.285 4 3.495 4.98 ;
      RECT 3.285 6.44 3.495 7.34 ;
    LAYER Metal2 ;
      RECT 1.21 2.84 1.5 3.04 ;
      RECT 1.21 4.52 1.5 4.72 ;
      RECT 1.255 3.04 1.455 4.52 ;
      RECT 1.62 4.94 1.82 5.49 ;
      RECT 1.72 2.84 1.82 3.04 ;
      RECT 1.765 3.04 1.82 4.94 ;
      RECT 1.82 2.84 2.01 3.04 ;
      RECT 1.82 3.04 1.965 5.14 ;
  END
END romux_tgmux2_2

MACRO romux_tgmux2_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN romux_tgmux2_4 0 0 ;
  SIZE 4.8 BY 7.56 ;
  SYMMETRY X Y ;
  SITE romux_dh ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.163 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.535 0.585 2.245 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.163 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 5.315 0.585 6.025 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.325 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 1.535 2.505 2.245 ;
      LAYER Metal2 ;
        RECT 1.62 5.7 1.82 5.745 ;
        RECT 1.62 5.745 1.82 5.99 ;
        RECT 1.82 5.745 2.5 5.945 ;
        RECT 2.3 1.57 2.5 5.745 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 4.38 2.985 7.04 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0 7.34 4.8 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.23 0.22 0.44 0.78 ;
      RECT 0.23 2.58 0.44 3.56 ;
      RECT 0.23 4 0.44 4.98 ;
      RECT 0.23 6.78 0.44 7.34 ;
      RECT 0.765 0.52 0.925 3.18 ;
      RECT 0.765 4.38 0.925 7.04 ;
      RECT 1.25 2.795 1.46 3.085 ;
      RECT 1.25 4.475 1.46 5.02 ;
      RECT 1.275 0.52 1.435 2.795 ;
      RECT 1.275 3.085 1.435 3.18 ;
      RECT 1.275 4.38 1.435 4.475 ;
      RECT 1.275 5.02 1.435 7.04 ;
      RECT 1.46 4.86 2.29 5.02 ;
      RECT 1.615 1.09 1.785 1.35 ;
      RECT 1.615 5.2 1.935 5.49 ;
      RECT 1.615 5.7 1.825 6.47 ;
      RECT 1.76 2.795 1.97 3.085 ;
      RECT 1.785 0.52 1.945 2.795 ;
      RECT 1.785 3.085 1.945 3.18 ;
      RECT 2.265 4 2.475 4.64 ;
      RECT 2.265 5.715 2.475 5.975 ;
      RECT 2.265 6.78 2.475 7.34 ;
      RECT 2.27 0.22 2.48 0.78 ;
      RECT 2.27 2.58 2.48 3.56 ;
      RECT 2.29 4.86 2.45 5.715 ;
      RECT 2.985 5.355 3.795 5.565 ;
      RECT 3.285 4 3.495 4.98 ;
      RECT 3.285 6.44 3.495 7.34 ;
      RECT 3.795 4.38 4.005 7.04 ;
      RECT 4.305 4 4.515 4.98 ;
      RECT 4.305 6.44 4.515 7.34 ;
    LAYER Metal2 ;
      RECT 1.21 2.84 1.5 3.04 ;
      RECT 1.21 4.52 1.5 4.72 ;
      RECT 1.255 3.04 1.455 4.52 ;
      RECT 1.62 4.94 1.82 5.49 ;
      RECT 1.72 2.84 1.82 3.04 ;
      RECT 1.765 3.04 1.82 4.94 ;
      RECT 1.82 2.84 2.01 3.04 ;
      RECT 1.82 3.04 1.965 5.14 ;
  END
END romux_tgmux2_4

MACRO romux_tgmux4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN romux_tgmux4_1 0 0 ;
  SIZE 6.24 BY 7.56 ;
  SYMMETRY X Y ;
  SITE romux_dh ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.163 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.06 0.585 2.345 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.163 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 1.06 3.465 2.345 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.163 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 5.215 0.585 6.5 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.163 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 5.215 3.465 6.5 ;
    END
  END A3
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.487 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 5.215 3.945 6.5 ;
      LAYER Metal2 ;
        RECT 3.74 5.35 4.24 5.64 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.325 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 1.06 3.945 2.345 ;
    END
  END S1
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.175 4.92 5.385 6.69 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.24 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
        RECT 0 7.34 6.24 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.255 0.22 0.465 0.88 ;
      RECT 0.255 2.525 0.465 3.56 ;
      RECT 0.255 4 0.465 5.035 ;
      RECT 0.255 6.68 0.465 7.34 ;
      RECT 0.765 0.62 0.975 3.125 ;
      RECT 0.765 4.435 0.975 6.94 ;
      RECT 1.275 1.85 1.485 2.28 ;
      RECT 1.275 2.525 1.485 3.125 ;
      RECT 1.275 4.435 1.485 5.035 ;
      RECT 1.275 5.28 1.485 5.71 ;
      RECT 1.785 0.62 1.995 3.125 ;
      RECT 1.785 4.435 1.995 6.94 ;
      RECT 2.295 1.465 2.505 1.895 ;
      RECT 2.295 2.375 2.505 3.125 ;
      RECT 2.295 4.435 2.505 5.185 ;
      RECT 2.295 5.665 2.505 6.095 ;
      RECT 2.805 0.62 3.015 3.125 ;
      RECT 2.805 4.435 3.015 6.94 ;
      RECT 3.465 0.22 3.675 0.88 ;
      RECT 3.465 2.525 3.675 3.56 ;
      RECT 3.465 4 3.675 5.035 ;
      RECT 3.465 6.68 3.675 7.34 ;
      RECT 4.125 0.62 4.335 2.055 ;
      RECT 4.125 2.055 5.42 2.265 ;
      RECT 4.125 2.265 4.335 3.125 ;
      RECT 4.125 4.435 4.335 6.94 ;
      RECT 4.335 1.16 4.475 1.42 ;
      RECT 4.515 5.7 4.725 6.13 ;
      RECT 4.655 0.62 4.865 1.825 ;
      RECT 4.655 2.525 4.865 3.125 ;
      RECT 4.665 4 4.875 5.39 ;
      RECT 4.665 6.39 4.875 7.34 ;
      RECT 5.165 0.62 5.375 1.825 ;
      RECT 5.165 2.525 5.375 3.125 ;
      RECT 5.175 4.45 5.385 4.92 ;
      RECT 5.175 6.69 5.385 6.99 ;
      RECT 5.42 2.03 5.63 2.29 ;
      RECT 5.675 0.62 5.885 1.825 ;
      RECT 5.675 2.525 5.885 3.125 ;
    LAYER Metal2 ;
      RECT 0.725 2.42 2.545 2.62 ;
      RECT 0.725 4.94 2.545 5.14 ;
      RECT 1.145 1.83 1.525 2.21 ;
      RECT 1.145 5.35 1.525 5.73 ;
      RECT 1.235 2.84 3.055 3.04 ;
      RECT 1.235 4.1 4.13 4.3 ;
      RECT 1.235 4.52 3.055 4.72 ;
      RECT 1.745 2 2.755 2.2 ;
      RECT 1.745 5.36 2.755 5.56 ;
      RECT 2.04 1.58 2.76 1.78 ;
      RECT 2.04 5.78 2.76 5.98 ;
      RECT 2.755 2 2.955 2.42 ;
      RECT 2.755 2.42 4.66 2.62 ;
      RECT 2.755 4.94 2.955 5.56 ;
      RECT 2.955 4.94 5.88 5.14 ;
      RECT 4.085 4.52 4.375 4.72 ;
      RECT 4.13 4.1 4.33 4.52 ;
      RECT 4.505 5.35 4.735 5.99 ;
      RECT 4.615 1.58 4.905 1.78 ;
      RECT 4.66 1.78 4.86 3.085 ;
      RECT 5.125 1.58 5.415 1.78 ;
      RECT 5.125 2.42 5.415 2.62 ;
      RECT 5.17 1.78 5.37 2.42 ;
      RECT 5.17 2.62 5.37 3.085 ;
      RECT 5.635 1.58 5.925 1.78 ;
      RECT 5.68 1.78 5.88 4.94 ;
    LAYER Metal3 ;
      RECT 1.235 1.965 1.525 2.165 ;
      RECT 1.235 4.1 1.525 4.3 ;
      RECT 1.235 5.395 1.525 5.595 ;
      RECT 1.28 2.165 1.48 4.1 ;
      RECT 1.28 4.3 1.48 5.395 ;
      RECT 2.255 1.58 2.545 1.78 ;
      RECT 2.255 5.495 3.74 5.595 ;
      RECT 2.255 5.595 2.545 5.98 ;
      RECT 2.3 1.78 2.5 5.395 ;
      RECT 2.3 5.395 3.74 5.495 ;
      RECT 3.74 5.35 3.94 5.495 ;
      RECT 3.74 5.495 3.94 5.64 ;
      RECT 4.52 3.68 5.17 3.88 ;
      RECT 4.52 3.88 4.72 5.99 ;
      RECT 5.125 2.42 5.415 2.62 ;
      RECT 5.17 2.62 5.37 3.88 ;
  END
END romux_tgmux4_1

MACRO romux_tgmux4_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN romux_tgmux4_2 0 0 ;
  SIZE 6.24 BY 7.56 ;
  SYMMETRY X Y ;
  SITE romux_dh ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.163 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.06 0.585 2.345 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.163 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 1.06 3.465 2.345 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.163 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 5.215 0.585 6.5 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.163 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 5.215 3.465 6.5 ;
    END
  END A3
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.487 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 5.215 3.945 6.5 ;
      LAYER Metal2 ;
        RECT 3.74 5.35 4.24 5.64 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.325 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 1.06 3.945 2.345 ;
    END
  END S1
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.175 4.92 5.385 6.69 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.24 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
        RECT 0 7.34 6.24 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.255 0.22 0.465 0.88 ;
      RECT 0.255 2.525 0.465 3.56 ;
      RECT 0.255 4 0.465 5.035 ;
      RECT 0.255 6.68 0.465 7.34 ;
      RECT 0.765 0.62 0.975 3.125 ;
      RECT 0.765 4.435 0.975 6.94 ;
      RECT 1.275 1.85 1.485 2.28 ;
      RECT 1.275 2.525 1.485 3.125 ;
      RECT 1.275 4.435 1.485 5.035 ;
      RECT 1.275 5.28 1.485 5.71 ;
      RECT 1.785 0.62 1.995 3.125 ;
      RECT 1.785 4.435 1.995 6.94 ;
      RECT 2.295 1.465 2.505 1.895 ;
      RECT 2.295 2.375 2.505 3.125 ;
      RECT 2.295 4.435 2.505 5.185 ;
      RECT 2.295 5.665 2.505 6.095 ;
      RECT 2.805 0.62 3.015 3.125 ;
      RECT 2.805 4.435 3.015 6.94 ;
      RECT 3.465 0.22 3.675 0.88 ;
      RECT 3.465 2.525 3.675 3.56 ;
      RECT 3.465 4 3.675 5.035 ;
      RECT 3.465 6.68 3.675 7.34 ;
      RECT 4.125 0.62 4.335 2.055 ;
      RECT 4.125 2.055 5.42 2.265 ;
      RECT 4.125 2.265 4.335 3.125 ;
      RECT 4.125 4.435 4.335 6.94 ;
      RECT 4.335 1.16 4.475 1.42 ;
      RECT 4.515 5.7 4.725 6.13 ;
      RECT 4.655 0.62 4.865 1.825 ;
      RECT 4.655 2.525 4.865 3.125 ;
      RECT 4.665 4 4.875 5.39 ;
      RECT 4.665 6.39 4.875 7.34 ;
      RECT 5.165 0.62 5.375 1.825 ;
      RECT 5.165 2.525 5.375 3.125 ;
      RECT 5.175 4.45 5.385 4.92 ;
      RECT 5.175 6.69 5.385 6.99 ;
      RECT 5.42 2.03 5.63 2.29 ;
      RECT 5.675 0.62 5.885 1.825 ;
      RECT 5.675 2.525 5.885 3.125 ;
      RECT 5.685 4 5.895 5.39 ;
      RECT 5.685 6.39 5.895 7.34 ;
    LAYER Metal2 ;
      RECT 0.725 2.42 2.545 2.62 ;
      RECT 0.725 4.94 2.545 5.14 ;
      RECT 1.145 1.83 1.525 2.21 ;
      RECT 1.145 5.35 1.525 5.73 ;
      RECT 1.235 2.84 3.055 3.04 ;
      RECT 1.235 4.1 4.13 4.3 ;
      RECT 1.235 4.52 3.055 4.72 ;
      RECT 1.745 2 2.755 2.2 ;
      RECT 1.745 5.36 2.755 5.56 ;
      RECT 2.04 1.58 2.76 1.78 ;
      RECT 2.04 5.78 2.76 5.98 ;
      RECT 2.755 2 2.955 2.42 ;
      RECT 2.755 2.42 4.66 2.62 ;
      RECT 2.755 4.94 2.955 5.56 ;
      RECT 2.955 4.94 5.88 5.14 ;
      RECT 4.085 4.52 4.375 4.72 ;
      RECT 4.13 4.1 4.33 4.52 ;
      RECT 4.505 5.35 4.735 5.99 ;
      RECT 4.615 1.58 4.905 1.78 ;
      RECT 4.66 1.78 4.86 3.085 ;
      RECT 5.125 1.58 5.415 1.78 ;
      RECT 5.125 2.42 5.415 2.62 ;
      RECT 5.17 1.78 5.37 2.42 ;
      RECT 5.17 2.62 5.37 3.085 ;
      RECT 5.635 1.58 5.925 1.78 ;
      RECT 5.68 1.78 5.88 4.94 ;
    LAYER Metal3 ;
      RECT 1.235 1.965 1.525 2.165 ;
      RECT 1.235 4.1 1.525 4.3 ;
      RECT 1.235 5.395 1.525 5.595 ;
      RECT 1.28 2.165 1.48 4.1 ;
      RECT 1.28 4.3 1.48 5.395 ;
      RECT 2.255 1.58 2.545 1.78 ;
      RECT 2.255 5.495 3.74 5.595 ;
      RECT 2.255 5.595 2.545 5.98 ;
      RECT 2.3 1.78 2.5 5.395 ;
      RECT 2.3 5.395 3.74 5.495 ;
      RECT 3.74 5.35 3.94 5.495 ;
      RECT 3.74 5.495 3.94 5.64 ;
      RECT 4.52 3.68 5.17 3.88 ;
      RECT 4.52 3.88 4.72 5.99 ;
      RECT 5.125 2.42 5.415 2.62 ;
      RECT 5.17 2.62 5.37 3.88 ;
  END
END romux_tgmux4_2

MACRO romux_tinvn_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN romux_tinvn_1 0 0 ;
  SIZE 2.4 BY 7.56 ;
  SYMMETRY X Y ;
  SITE romux_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.242 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.535 1.545 3.085 ;
      LAYER Metal2 ;
        RECT 1.34 2.375 1.54 5.055 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.308 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.4 0.585 3.085 ;
      LAYER Metal2 ;
        RECT 0.38 2.795 0.58 3.68 ;
        RECT 0.38 3.68 0.98 3.88 ;
        RECT 0.78 3.88 0.98 5.99 ;
    END
  END TE_B
  PIN Y
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 1.535 2.025 3.085 ;
      LAYER Metal2 ;
        RECT 1.75 2.795 1.95 5.99 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.4 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 0 7.34 2.4 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.385 4.435 0.595 5.285 ;
      RECT 0.385 5.285 1.575 5.495 ;
      RECT 0.385 5.495 0.595 6.94 ;
      RECT 0.585 0.425 1.49 0.635 ;
      RECT 0.775 5.7 0.985 6.16 ;
      RECT 0.895 4 1.105 5.035 ;
      RECT 0.925 2.17 1.135 3.56 ;
      RECT 0.925 6.39 1.135 7.34 ;
      RECT 1.095 1.66 1.335 1.92 ;
      RECT 1.335 4.48 1.545 5.055 ;
      RECT 1.49 0.4 1.7 0.66 ;
      RECT 1.575 5.26 1.785 5.52 ;
      RECT 1.745 2.17 1.815 3.085 ;
      RECT 1.745 3.085 1.955 3.11 ;
      RECT 1.745 5.7 1.955 6.99 ;
  END
END romux_tinvn_1

MACRO romux_tinvn_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN romux_tinvn_2 0 0 ;
  SIZE 4.32 BY 7.56 ;
  SYMMETRY X Y ;
  SITE romux_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.484 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.055 0.585 2.245 ;
      LAYER Metal2 ;
        RECT 0.38 1.955 0.58 3.68 ;
        RECT 0.38 3.68 1.07 3.88 ;
        RECT 1.07 3.68 1.27 5.955 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.454 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 1.535 3.465 3.085 ;
      LAYER Metal2 ;
        RECT 3.26 2.795 3.46 3.88 ;
        RECT 3.46 3.68 3.66 5.955 ;
    END
  END TE_B
  PIN Y
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 4.475 2.025 5.38 ;
      LAYER Metal2 ;
        RECT 1.48 2.795 1.68 3.68 ;
        RECT 1.48 3.68 2.02 3.88 ;
        RECT 1.82 3.88 2.02 5.525 ;
    END
  END Y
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
      RECT 0.455 2.505 0.665 3.56 ;
      RECT 0.455 5.275 1.815 5.38 ;
      RECT 0.455 5.38 2.025 5.485 ;
      RECT 0.455 5.485 0.665 6.99 ;
      RECT 0.96 5.665 1.275 5.955 ;
      RECT 0.965 1.975 1.985 2.185 ;
      RECT 0.965 2.185 1.175 3.11 ;
      RECT 0.965 6.215 1.985 6.425 ;
      RECT 0.965 6.425 1.175 6.99 ;
      RECT 1.475 2.505 1.685 3.105 ;
      RECT 1.475 6.69 1.685 7.34 ;
      RECT 1.73 1.535 1.94 1.795 ;
      RECT 1.815 5.485 2.025 5.525 ;
      RECT 1.94 1.56 3.255 1.77 ;
      RECT 1.985 1.975 2.195 3.11 ;
      RECT 1.985 6.215 2.195 6.99 ;
      RECT 2.025 5.275 2.705 5.485 ;
      RECT 2.495 2.17 2.705 3.56 ;
      RECT 2.495 5.485 2.705 6.99 ;
      RECT 2.675 4.835 2.885 4.86 ;
      RECT 2.675 4.86 3.065 5.07 ;
      RECT 2.675 5.07 2.885 5.095 ;
      RECT 3.065 4.435 3.275 6.94 ;
      RECT 3.455 5.665 3.77 5.955 ;
      RECT 3.575 4 3.785 5.035 ;
      RECT 3.575 6.68 3.785 7.34 ;
  END
END romux_tinvn_2

END LIBRARY
