# tgate_w160p0_l10p0_f16.lef: written by pitchbank from the cell drawing
VERSION 5.8 ;
MACRO tgate_w160p0_l10p0_f16
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 171.48 BY 22.58 ;
    PIN A
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 10.975 11.085 160.505 11.285 ;
        END
    END A
    PIN B
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 0.315 10.675 171.165 10.875 ;
        END
    END B
    PIN EN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 5.43 11.085 6.15 11.285 ;
        END
    END EN
    PIN ENB
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 16.09 11.495 16.81 11.695 ;
        END
    END ENB
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal1 ;
                RECT 0.24 22.04 171.24 22.34 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.24 0.03 171.24 0.33 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 0.355 0.77 0.565 10.55 ;
            RECT 11.015 0.77 11.225 10.55 ;
            RECT 21.675 0.77 21.885 10.55 ;
            RECT 32.335 0.77 32.545 10.55 ;
            RECT 42.995 0.77 43.205 10.55 ;
            RECT 53.655 0.77 53.865 10.55 ;
            RECT 64.315 0.77 64.525 10.55 ;
            RECT 74.975 0.77 75.185 10.55 ;
            RECT 85.635 0.77 85.845 10.55 ;
            RECT 96.295 0.77 96.505 10.55 ;
            RECT 106.955 0.77 107.165 10.55 ;
            RECT 117.615 0.77 117.825 10.55 ;
            RECT 128.275 0.77 128.485 10.55 ;
            RECT 138.935 0.77 139.145 10.55 ;
            RECT 149.595 0.77 149.805 10.55 ;
            RECT 160.255 0.77 160.465 10.55 ;
            RECT 170.915 0.77 171.125 10.55 ;
            RECT 0.355 11.82 0.565 21.6 ;
            RECT 11.015 11.82 11.225 21.6 ;
            RECT 21.675 11.82 21.885 21.6 ;
            RECT 32.335 11.82 32.545 21.6 ;
            RECT 42.995 11.82 43.205 21.6 ;
            RECT 53.655 11.82 53.865 21.6 ;
            RECT 64.315 11.82 64.525 21.6 ;
            RECT 74.975 11.82 75.185 21.6 ;
            RECT 85.635 11.82 85.845 21.6 ;
            RECT 96.295 11.82 96.505 21.6 ;
            RECT 106.955 11.82 107.165 21.6 ;
            RECT 117.615 11.82 117.825 21.6 ;
            RECT 128.275 11.82 128.485 21.6 ;
            RECT 138.935 11.82 139.145 21.6 ;
            RECT 149.595 11.82 149.805 21.6 ;
            RECT 160.255 11.82 160.465 21.6 ;
            RECT 170.915 11.82 171.125 21.6 ;
            RECT 5.685 10.73 5.895 11.16 ;
            RECT 16.345 11.21 16.555 11.64 ;
        LAYER Metal2 ;
            RECT 0.36 5.515 0.56 16.855 ;
            RECT 21.68 5.515 21.88 16.855 ;
            RECT 43 5.515 43.2 16.855 ;
            RECT 64.32 5.515 64.52 16.855 ;
            RECT 85.64 5.515 85.84 16.855 ;
            RECT 106.96 5.515 107.16 16.855 ;
            RECT 128.28 5.515 128.48 16.855 ;
            RECT 149.6 5.515 149.8 16.855 ;
            RECT 170.92 5.515 171.12 16.855 ;
            RECT 5.69 10.705 5.89 11.425 ;
            RECT 11.02 5.515 11.22 16.855 ;
            RECT 32.34 5.515 32.54 16.855 ;
            RECT 53.66 5.515 53.86 16.855 ;
            RECT 74.98 5.515 75.18 16.855 ;
            RECT 96.3 5.515 96.5 16.855 ;
            RECT 117.62 5.515 117.82 16.855 ;
            RECT 138.94 5.515 139.14 16.855 ;
            RECT 160.26 5.515 160.46 16.855 ;
            RECT 16.35 11.15 16.55 11.87 ;
    END
END tgate_w160p0_l10p0_f16
END LIBRARY

