# inverter_wn1p0_wp2p0_l0p13_f2.lef: written by pitchbank from the cell drawing
VERSION 5.8 ;
MACRO inverter_wn1p0_wp2p0_l0p13_f2
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 1.94 BY 3.65 ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.31 1.385 1.63 1.545 ;
        END
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.87 1.37 1.07 1.57 ;
        END
    END Y
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal1 ;
                RECT 0.31 3.11 1.63 3.41 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.31 0.03 1.63 0.33 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 0.355 0.695 0.565 1.125 ;
            RECT 0.865 0.695 1.075 1.125 ;
            RECT 1.375 0.695 1.585 1.125 ;
            RECT 0.355 1.81 0.565 2.75 ;
            RECT 0.865 1.81 1.075 2.75 ;
            RECT 1.375 1.81 1.585 2.75 ;
            RECT 0.355 0.03 0.565 1.125 ;
            RECT 1.375 0.03 1.585 1.125 ;
            RECT 0.355 1.81 0.565 3.41 ;
            RECT 1.375 1.81 1.585 3.41 ;
        LAYER Metal2 ;
            RECT 0.87 0.765 1.07 2.63 ;
    END
END inverter_wn1p0_wp2p0_l0p13_f2
END LIBRARY

