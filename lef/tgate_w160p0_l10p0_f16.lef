# tgate_w160p0_l10p0_f16.lef: written by pitchbank from the cell drawing
VERSION 5.8 ;
MACRO tgate_w160p0_l10p0_f16
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 167 BY 22.45 ;
    PIN A
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.315 5.71 166.685 5.91 ;
        END
    END A
    PIN B
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 10.695 16.33 156.305 16.53 ;
        END
    END B
    PIN EN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.31 0.51 166.69 0.67 ;
        END
    END EN
    PIN ENB
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.31 21.57 166.69 21.73 ;
        END
    END ENB
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal1 ;
                RECT 0.31 21.91 166.69 22.21 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.31 0.03 166.69 0.33 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 0.355 0.92 0.565 10.7 ;
            RECT 10.735 0.92 10.945 10.7 ;
            RECT 21.115 0.92 21.325 10.7 ;
            RECT 31.495 0.92 31.705 10.7 ;
            RECT 41.875 0.92 42.085 10.7 ;
            RECT 52.255 0.92 52.465 10.7 ;
            RECT 62.635 0.92 62.845 10.7 ;
            RECT 73.015 0.92 73.225 10.7 ;
            RECT 83.395 0.92 83.605 10.7 ;
            RECT 93.775 0.92 93.985 10.7 ;
            RECT 104.155 0.92 104.365 10.7 ;
            RECT 114.535 0.92 114.745 10.7 ;
            RECT 124.915 0.92 125.125 10.7 ;
            RECT 135.295 0.92 135.505 10.7 ;
            RECT 145.675 0.92 145.885 10.7 ;
            RECT 156.055 0.92 156.265 10.7 ;
            RECT 166.435 0.92 166.645 10.7 ;
            RECT 0.355 11.54 0.565 21.32 ;
            RECT 10.735 11.54 10.945 21.32 ;
            RECT 21.115 11.54 21.325 21.32 ;
            RECT 31.495 11.54 31.705 21.32 ;
            RECT 41.875 11.54 42.085 21.32 ;
            RECT 52.255 11.54 52.465 21.32 ;
            RECT 62.635 11.54 62.845 21.32 ;
            RECT 73.015 11.54 73.225 21.32 ;
            RECT 83.395 11.54 83.605 21.32 ;
            RECT 93.775 11.54 93.985 21.32 ;
            RECT 104.155 11.54 104.365 21.32 ;
            RECT 114.535 11.54 114.745 21.32 ;
            RECT 124.915 11.54 125.125 21.32 ;
            RECT 135.295 11.54 135.505 21.32 ;
            RECT 145.675 11.54 145.885 21.32 ;
            RECT 156.055 11.54 156.265 21.32 ;
            RECT 166.435 11.54 166.645 21.32 ;
            RECT 0.355 0.92 0.565 21.32 ;
            RECT 10.735 0.92 10.945 21.32 ;
            RECT 21.115 0.92 21.325 21.32 ;
            RECT 31.495 0.92 31.705 21.32 ;
            RECT 41.875 0.92 42.085 21.32 ;
            RECT 52.255 0.92 52.465 21.32 ;
            RECT 62.635 0.92 62.845 21.32 ;
            RECT 73.015 0.92 73.225 21.32 ;
            RECT 83.395 0.92 83.605 21.32 ;
            RECT 93.775 0.92 93.985 21.32 ;
            RECT 104.155 0.92 104.365 21.32 ;
            RECT 114.535 0.92 114.745 21.32 ;
            RECT 124.915 0.92 125.125 21.32 ;
            RECT 135.295 0.92 135.505 21.32 ;
            RECT 145.675 0.92 145.885 21.32 ;
            RECT 156.055 0.92 156.265 21.32 ;
            RECT 166.435 0.92 166.645 21.32 ;
    END
END tgate_w160p0_l10p0_f16
END LIBRARY

