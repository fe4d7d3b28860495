VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE nrerl_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END nrerl_site

MACRO nrerl_buft_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN nrerl_buft_x1 0 0 ;
  SIZE 6.24 BY 7.56 ;
  SYMMETRY X Y ;
  SITE nrerl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.249 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 5.735 1.78 6.865 ;
    END
  END A
  PIN AB
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.249 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 4.46 5.735 4.66 6.865 ;
    END
  END AB
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.299 LAYER Metal2 ;
    ANTENNADIFFAREA 0.249 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 2.54 0.695 2.74 4.765 ;
    END
  END Y
  PIN YB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.299 LAYER Metal2 ;
    ANTENNADIFFAREA 0.249 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 3.5 1.955 3.7 4.765 ;
    END
  END YB
  PIN PHI_FI
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.156 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 3.98 1.115 4.18 6.445 ;
    END
  END PHI_FI
  PIN PHI_FL
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 2.148 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 4.94 0.695 5.14 6.445 ;
    END
  END PHI_FL
  PIN PHI_BL
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 1.66 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 3.02 1.115 3.22 6.865 ;
    END
  END PHI_BL
  PIN PHI_BI
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.078 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 2.06 1.115 2.26 6.445 ;
    END
  END PHI_BI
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
      RECT 3.04 0.22 3.2 0.76 ;
      RECT 2.495 0.735 2.785 0.945 ;
      RECT 4.895 0.735 5.185 0.945 ;
      RECT 0.59 0.76 0.85 0.92 ;
      RECT 2.03 0.76 2.495 0.92 ;
      RECT 2.99 0.76 3.25 0.92 ;
      RECT 3.95 0.76 4.21 0.92 ;
      RECT 5.185 0.76 5.65 0.92 ;
      RECT 0.64 0.92 0.8 1.34 ;
      RECT 4 0.92 4.16 1.76 ;
      RECT 0.8 1.18 1.28 1.34 ;
      RECT 2.08 1.18 2.77 1.34 ;
      RECT 3.04 1.18 3.2 1.6 ;
      RECT 3.2 1.18 3.73 1.34 ;
      RECT 1.12 1.34 1.28 2.44 ;
      RECT 2.08 1.34 2.24 2.02 ;
      RECT 2.495 1.575 2.785 1.6 ;
      RECT 2.495 1.6 2.785 1.785 ;
      RECT 2.785 1.6 3.2 1.76 ;
      RECT 3.52 1.6 3.68 1.995 ;
      RECT 3.68 1.6 4 1.76 ;
      RECT 3.455 1.995 3.745 2.205 ;
      RECT 2.08 2.02 3.455 2.18 ;
      RECT 4.895 2.415 5.185 2.625 ;
      RECT 1.12 2.44 4.895 2.6 ;
      RECT 0.575 2.835 0.865 3.045 ;
      RECT 3.935 2.835 4.225 3.045 ;
      RECT 5.375 2.835 5.665 3.045 ;
      RECT 0.865 2.86 1.33 3.02 ;
      RECT 1.55 2.86 3.935 3.02 ;
      RECT 4.225 2.86 4.69 3.02 ;
      RECT 4.91 2.86 5.375 3.02 ;
      RECT 2.495 4.515 2.785 4.725 ;
      RECT 3.455 4.515 3.745 4.725 ;
      RECT 2.03 4.54 2.29 4.7 ;
      RECT 2.785 4.54 3.2 4.7 ;
      RECT 3.95 4.54 4.21 4.7 ;
      RECT 2.08 4.7 2.24 4.935 ;
      RECT 4 4.7 4.16 5.54 ;
      RECT 3.52 4.725 3.68 5.12 ;
      RECT 2.015 4.935 2.305 5.12 ;
      RECT 2.305 4.96 2.72 5.12 ;
      RECT 2.015 5.12 2.305 5.145 ;
      RECT 2.56 5.12 2.72 5.38 ;
      RECT 2.56 5.38 4 5.54 ;
      RECT 0.575 6.195 0.865 6.405 ;
      RECT 3.935 6.195 4.225 6.405 ;
      RECT 5.375 6.195 5.665 6.405 ;
      RECT 1.07 6.22 3.935 6.38 ;
      RECT 4.225 6.22 5.17 6.38 ;
      RECT 0.64 6.405 0.8 6.64 ;
      RECT 5.44 6.405 5.6 6.64 ;
      RECT 1.535 6.615 1.825 6.825 ;
      RECT 2.975 6.615 3.265 6.825 ;
      RECT 4.415 6.615 4.705 6.825 ;
      RECT 0.59 6.64 0.85 6.8 ;
      RECT 1.825 6.64 2.24 6.8 ;
      RECT 2.56 6.64 2.975 6.8 ;
      RECT 4.705 6.64 5.12 6.8 ;
      RECT 5.39 6.64 5.65 6.8 ;
    LAYER Metal2 ;
      RECT 0.62 2.795 0.82 6.445 ;
      RECT 5.42 2.795 5.62 6.445 ;
  END
END nrerl_buft_x1

END LIBRARY
