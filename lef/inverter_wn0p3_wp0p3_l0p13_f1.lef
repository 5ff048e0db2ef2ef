# inverter_wn0p3_wp0p3_l0p13_f1.lef: written by pitchbank from the cell drawing
VERSION 5.8 ;
MACRO inverter_wn0p3_wp0p3_l0p13_f1
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 1.74 BY 3.05 ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 0.51 1.525 1.23 1.725 ;
        END
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 0.1 1.115 0.82 1.315 ;
        END
    END Y
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal1 ;
                RECT 0.24 2.51 1.5 2.81 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.24 0.03 1.5 0.33 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 0.355 0.595 0.565 1.025 ;
            RECT 1.175 0.595 1.385 1.025 ;
            RECT 1.175 0.03 1.385 1.025 ;
            RECT 0.355 1.815 0.565 2.245 ;
            RECT 1.175 1.815 1.385 2.245 ;
            RECT 1.175 1.815 1.385 2.81 ;
            RECT 0.765 1.205 0.975 1.635 ;
        LAYER Metal2 ;
            RECT 0.36 0.665 0.56 2.175 ;
            RECT 0.77 1.16 0.97 1.885 ;
    END
END inverter_wn0p3_wp0p3_l0p13_f1
END LIBRARY

