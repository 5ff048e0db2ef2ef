# divider_wp0p3_lp0p4_s2_wn1p0_ln40p0_f1.lef: written by pitchbank from the cell drawing
VERSION 5.8 ;
MACRO divider_wp0p3_lp0p4_s2_wn1p0_ln40p0_f1
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 41.92 BY 3.655 ;
    PIN IN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 20.6 1.62 21.32 1.82 ;
        END
    END IN
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 0.1 1.62 0.82 1.82 ;
        END
    END X
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal1 ;
                RECT 0.24 3.115 41.68 3.415 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.24 0.03 41.68 0.33 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 0.355 0.69 0.565 1.63 ;
            RECT 41.355 0.69 41.565 1.63 ;
            RECT 41.355 0.03 41.565 1.63 ;
            RECT 0.355 2.42 0.565 2.85 ;
            RECT 1.175 2.42 1.385 2.85 ;
            RECT 1.995 2.42 2.205 2.85 ;
            RECT 1.995 2.42 2.205 3.415 ;
            RECT 20.855 1.81 21.065 2.24 ;
        LAYER Metal2 ;
            RECT 0.36 1.015 0.56 2.78 ;
            RECT 20.86 1.51 21.06 2.235 ;
    END
END divider_wp0p3_lp0p4_s2_wn1p0_ln40p0_f1
END LIBRARY

