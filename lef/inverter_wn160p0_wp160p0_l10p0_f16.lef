# inverter_wn160p0_wp160p0_l10p0_f16.lef: written by pitchbank from the cell drawing
VERSION 5.8 ;
MACRO inverter_wn160p0_wp160p0_l10p0_f16
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 167 BY 22.15 ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.31 10.89 166.69 11.05 ;
        END
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 10.74 10.87 156.26 11.07 ;
        END
    END Y
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal1 ;
                RECT 0.31 21.61 166.69 21.91 ;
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
            RECT 0.355 0.77 0.565 10.55 ;
            RECT 10.735 0.77 10.945 10.55 ;
            RECT 21.115 0.77 21.325 10.55 ;
            RECT 31.495 0.77 31.705 10.55 ;
            RECT 41.875 0.77 42.085 10.55 ;
            RECT 52.255 0.77 52.465 10.55 ;
            RECT 62.635 0.77 62.845 10.55 ;
            RECT 73.015 0.77 73.225 10.55 ;
            RECT 83.395 0.77 83.605 10.55 ;
            RECT 93.775 0.77 93.985 10.55 ;
            RECT 104.155 0.77 104.365 10.55 ;
            RECT 114.535 0.77 114.745 10.55 ;
            RECT 124.915 0.77 125.125 10.55 ;
            RECT 135.295 0.77 135.505 10.55 ;
            RECT 145.675 0.77 145.885 10.55 ;
            RECT 156.055 0.77 156.265 10.55 ;
            RECT 166.435 0.77 166.645 10.55 ;
            RECT 0.355 11.39 0.565 21.17 ;
            RECT 10.735 11.39 10.945 21.17 ;
            RECT 21.115 11.39 21.325 21.17 ;
            RECT 31.495 11.39 31.705 21.17 ;
            RECT 41.875 11.39 42.085 21.17 ;
            RECT 52.255 11.39 52.465 21.17 ;
            RECT 62.635 11.39 62.845 21.17 ;
            RECT 73.015 11.39 73.225 21.17 ;
            RECT 83.395 11.39 83.605 21.17 ;
            RECT 93.775 11.39 93.985 21.17 ;
            RECT 104.155 11.39 104.365 21.17 ;
            RECT 114.535 11.39 114.745 21.17 ;
            RECT 124.915 11.39 125.125 21.17 ;
            RECT 135.295 11.39 135.505 21.17 ;
            RECT 145.675 11.39 145.885 21.17 ;
            RECT 156.055 11.39 156.265 21.17 ;
            RECT 166.435 11.39 166.645 21.17 ;
            RECT 0.355 0.03 0.565 10.55 ;
            RECT 21.115 0.03 21.325 10.55 ;
            RECT 41.875 0.03 42.085 10.55 ;
            RECT 62.635 0.03 62.845 10.55 ;
            RECT 83.395 0.03 83.605 10.55 ;
            RECT 104.155 0.03 104.365 10.55 ;
            RECT 124.915 0.03 125.125 10.55 ;
            RECT 145.675 0.03 145.885 10.55 ;
            RECT 166.435 0.03 166.645 10.55 ;
            RECT 0.355 11.39 0.565 21.91 ;
            RECT 21.115 11.39 21.325 21.91 ;
            RECT 41.875 11.39 42.085 21.91 ;
            RECT 62.635 11.39 62.845 21.91 ;
            RECT 83.395 11.39 83.605 21.91 ;
            RECT 104.155 11.39 104.365 21.91 ;
            RECT 124.915 11.39 125.125 21.91 ;
            RECT 145.675 11.39 145.885 21.91 ;
            RECT 166.435 11.39 166.645 21.91 ;
        LAYER Metal2 ;
            RECT 10.74 0.8 10.94 21.14 ;
            RECT 31.5 0.8 31.7 21.14 ;
            RECT 52.26 0.8 52.46 21.14 ;
            RECT 73.02 0.8 73.22 21.14 ;
            RECT 93.78 0.8 93.98 21.14 ;
            RECT 114.54 0.8 114.74 21.14 ;
            RECT 135.3 0.8 135.5 21.14 ;
            RECT 156.06 0.8 156.26 21.14 ;
    END
END inverter_wn160p0_wp160p0_l10p0_f16
END LIBRARY

