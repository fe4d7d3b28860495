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

MACRO nrerl_inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN nrerl_inv_x1 0 0 ;
  SIZE 6.24 BY 7.56 ;
  SYMMETRY X Y ;
  SITE nrerl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.26 LAYER Metal2 ;
    ANTENNADIFFAREA 0.1695 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 2.375 1.78 6.025 ;
    END
  END A
  PIN AB
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.26 LAYER Metal2 ;
    ANTENNADIFFAREA 0.1695 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 4.94 2.795 5.14 6.445 ;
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
        RECT 3.5 0.695 3.7 4.765 ;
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
        RECT 2.54 1.955 2.74 4.765 ;
    END
  END YB
  PIN PHI_FI
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.078 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 4.46 1.115 4.66 6.445 ;
    END
  END PHI_FI
  PIN PHI_FL
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 2.148 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 0.695 1.3 6.445 ;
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
      RECT 1.055 0.735 1.345 0.945 ;
      RECT 3.455 0.735 3.745 0.945 ;
      RECT 0.59 0.76 1.055 0.92 ;
      RECT 2.03 0.76 2.29 0.92 ;
      RECT 2.99 0.76 3.25 0.92 ;
      RECT 3.745 0.76 4.21 0.92 ;
      RECT 5.39 0.76 5.65 0.92 ;
      RECT 2.08 0.92 2.24 1.6 ;
      RECT 5.44 0.92 5.6 1.34 ;
      RECT 2.51 1.18 3.04 1.34 ;
      RECT 3.04 1.18 3.2 1.6 ;
      RECT 3.47 1.18 4.16 1.34 ;
      RECT 4.96 1.18 5.44 1.34 ;
      RECT 4 1.34 4.16 2.18 ;
      RECT 4.96 1.34 5.12 2.6 ;
      RECT 3.455 1.575 3.745 1.785 ;
      RECT 2.08 1.6 2.56 1.76 ;
      RECT 2.56 1.6 2.72 1.995 ;
      RECT 3.04 1.6 3.455 1.76 ;
      RECT 1.055 1.995 1.345 2.18 ;
      RECT 2.495 1.995 2.785 2.02 ;
      RECT 1.345 2.02 2.08 2.18 ;
      RECT 2.08 2.02 2.24 2.44 ;
      RECT 2.495 2.02 2.785 2.205 ;
      RECT 2.785 2.02 4 2.18 ;
      RECT 1.055 2.18 1.345 2.205 ;
      RECT 1.535 2.415 1.825 2.625 ;
      RECT 1.12 2.44 1.535 2.6 ;
      RECT 2.08 2.44 4.96 2.6 ;
      RECT 1.12 2.6 1.28 2.86 ;
      RECT 4.415 2.835 4.705 3.045 ;
      RECT 4.895 2.835 5.185 3.045 ;
      RECT 1.07 2.86 1.33 3.02 ;
      RECT 1.55 2.86 4.415 3.02 ;
      RECT 5.185 2.86 5.6 3.02 ;
      RECT 2.495 4.515 2.785 4.725 ;
      RECT 3.455 4.515 3.745 4.725 ;
      RECT 2.03 4.54 2.29 4.7 ;
      RECT 3.04 4.54 3.455 4.7 ;
      RECT 3.95 4.54 4.21 4.7 ;
      RECT 2.08 4.7 2.24 5.355 ;
      RECT 4 4.7 4.16 5.12 ;
      RECT 2.56 4.725 2.72 5.12 ;
      RECT 3.52 4.96 4 5.12 ;
      RECT 3.52 5.12 3.68 5.54 ;
      RECT 2.015 5.355 2.305 5.38 ;
      RECT 2.015 5.38 2.305 5.565 ;
      RECT 2.305 5.38 3.52 5.54 ;
      RECT 1.535 5.775 1.825 5.985 ;
      RECT 1.6 5.985 1.76 6.64 ;
      RECT 4.895 6.195 5.185 6.405 ;
      RECT 4.48 6.22 4.895 6.38 ;
      RECT 4.48 6.38 4.64 6.64 ;
      RECT 2.975 6.615 3.265 6.825 ;
      RECT 1.55 6.64 1.81 6.8 ;
      RECT 3.265 6.64 3.68 6.8 ;
      RECT 4.43 6.64 4.69 6.8 ;
  END
END nrerl_inv_x1

END LIBRARY
