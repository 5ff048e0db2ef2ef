# inverter_wn1p0_wp2p0_l0p13_f2.lef: written by pitchbank from the cell drawing
VERSION 5.8 ;
MACRO inverter_wn1p0_wp2p0_l0p13_f2
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 2.56 BY 3.755 ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 0.51 1.465 1.23 1.665 ;
        END
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 0.92 1.875 1.64 2.075 ;
        END
    END Y
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal1 ;
                RECT 0.24 3.215 2.32 3.515 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.24 0.03 2.32 0.33 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 0.355 0.695 0.565 1.125 ;
            RECT 0.355 0.03 0.565 1.125 ;
            RECT 1.175 0.695 1.385 1.125 ;
            RECT 1.995 0.695 2.205 1.125 ;
            RECT 1.995 0.03 2.205 1.125 ;
            RECT 0.355 1.915 0.565 2.855 ;
            RECT 0.355 1.915 0.565 3.515 ;
            RECT 1.175 1.915 1.385 2.855 ;
            RECT 1.995 1.915 2.205 2.855 ;
            RECT 1.995 1.915 2.205 3.515 ;
            RECT 0.765 1.305 0.975 1.735 ;
        LAYER Metal2 ;
            RECT 0.77 1.18 0.97 1.905 ;
            RECT 1.18 0.765 1.38 2.53 ;
    END
END inverter_wn1p0_wp2p0_l0p13_f2
END LIBRARY

