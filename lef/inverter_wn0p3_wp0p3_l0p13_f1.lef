# inverter_wn0p3_wp0p3_l0p13_f1.lef: written by pitchbank from the cell drawing
VERSION 5.8 ;
MACRO inverter_wn0p3_wp0p3_l0p13_f1
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 1.43 BY 2.78 ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.31 1.205 1.12 1.365 ;
        END
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.87 1.185 1.07 1.385 ;
        END
    END Y
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal1 ;
                RECT 0.31 2.24 1.12 2.54 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.31 0.03 1.12 0.33 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 0.355 0.595 0.565 1.025 ;
            RECT 0.865 0.595 1.075 1.025 ;
            RECT 0.355 1.545 0.565 1.975 ;
            RECT 0.865 1.545 1.075 1.975 ;
            RECT 0.355 0.03 0.565 1.025 ;
            RECT 0.355 1.545 0.565 2.54 ;
        LAYER Metal2 ;
            RECT 0.87 0.665 1.07 1.905 ;
    END
END inverter_wn0p3_wp0p3_l0p13_f1
END LIBRARY

