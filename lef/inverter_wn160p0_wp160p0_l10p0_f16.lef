# inverter_wn160p0_wp160p0_l10p0_f16.lef: written by pitchbank from the cell drawing
VERSION 5.8 ;
MACRO inverter_wn160p0_wp160p0_l10p0_f16
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 171.48 BY 22.15 ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 5.43 10.87 6.15 11.07 ;
        END
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 10.975 10.87 160.505 11.07 ;
        END
    END Y
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal1 ;
                RECT 0.24 21.61 171.24 21.91 ;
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
            RECT 0.355 0.03 0.565 10.55 ;
            RECT 11.015 0.77 11.225 10.55 ;
            RECT 21.675 0.77 21.885 10.55 ;
            RECT 21.675 0.03 21.885 10.55 ;
            RECT 32.335 0.77 32.545 10.55 ;
            RECT 42.995 0.77 43.205 10.55 ;
            RECT 42.995 0.03 43.205 10.55 ;
            RECT 53.655 0.77 53.865 10.55 ;
            RECT 64.315 0.77 64.525 10.55 ;
            RECT 64.315 0.03 64.525 10.55 ;
            RECT 74.975 0.77 75.185 10.55 ;
            RECT 85.635 0.77 85.845 10.55 ;
            RECT 85.635 0.03 85.845 10.55 ;
            RECT 96.295 0.77 96.505 10.55 ;
            RECT 106.955 0.77 107.165 10.55 ;
            RECT 106.955 0.03 107.165 10.55 ;
            RECT 117.615 0.77 117.825 10.55 ;
            RECT 128.275 0.77 128.485 10.55 ;
            RECT 128.275 0.03 128.485 10.55 ;
            RECT 138.935 0.77 139.145 10.55 ;
            RECT 149.595 0.77 149.805 10.55 ;
            RECT 149.595 0.03 149.805 10.55 ;
            RECT 160.255 0.77 160.465 10.55 ;
            RECT 170.915 0.77 171.125 10.55 ;
            RECT 170.915 0.03 171.125 10.55 ;
            RECT 0.355 11.39 0.565 21.17 ;
            RECT 0.355 11.39 0.565 21.91 ;
            RECT 11.015 11.39 11.225 21.17 ;
            RECT 21.675 11.39 21.885 21.17 ;
            RECT 21.675 11.39 21.885 21.91 ;
            RECT 32.335 11.39 32.545 21.17 ;
            RECT 42.995 11.39 43.205 21.17 ;
            RECT 42.995 11.39 43.205 21.91 ;
            RECT 53.655 11.39 53.865 21.17 ;
            RECT 64.315 11.39 64.525 21.17 ;
            RECT 64.315 11.39 64.525 21.91 ;
            RECT 74.975 11.39 75.185 21.17 ;
            RECT 85.635 11.39 85.845 21.17 ;
            RECT 85.635 11.39 85.845 21.91 ;
            RECT 96.295 11.39 96.505 21.17 ;
            RECT 106.955 11.39 107.165 21.17 ;
            RECT 106.955 11.39 107.165 21.91 ;
            RECT 117.615 11.39 117.825 21.17 ;
            RECT 128.275 11.39 128.485 21.17 ;
            RECT 128.275 11.39 128.485 21.91 ;
            RECT 138.935 11.39 139.145 21.17 ;
            RECT 149.595 11.39 149.805 21.17 ;
            RECT 149.595 11.39 149.805 21.91 ;
            RECT 160.255 11.39 160.465 21.17 ;
            RECT 170.915 11.39 171.125 21.17 ;
            RECT 170.915 11.39 171.125 21.91 ;
            RECT 5.685 10.755 5.895 11.185 ;
        LAYER Metal2 ;
            RECT 5.69 10.61 5.89 11.33 ;
            RECT 11.02 5.515 11.22 16.425 ;
            RECT 32.34 5.515 32.54 16.425 ;
            RECT 53.66 5.515 53.86 16.425 ;
            RECT 74.98 5.515 75.18 16.425 ;
            RECT 96.3 5.515 96.5 16.425 ;
            RECT 117.62 5.515 117.82 16.425 ;
            RECT 138.94 5.515 139.14 16.425 ;
            RECT 160.26 5.515 160.46 16.425 ;
    END
END inverter_wn160p0_wp160p0_l10p0_f16
END LIBRARY

