# divider_wp0p3_lp0p4_s2_wn1p0_ln4p0_f1.lef: written by pitchbank from the cell drawing
VERSION 5.8 ;
MACRO divider_wp0p3_lp0p4_s2_wn1p0_ln4p0_f1
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 5.84 BY 3.655 ;
    PIN IN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 2.56 1.62 3.28 1.82 ;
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
                RECT 0.24 3.115 5.6 3.415 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.24 0.03 5.6 0.33 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 0.355 0.69 0.565 1.63 ;
            RECT 5.275 0.69 5.485 1.63 ;
            RECT 5.275 0.03 5.485 1.63 ;
            RECT 0.355 2.42 0.565 2.85 ;
            RECT 1.175 2.42 1.385 2.85 ;
            RECT 1.995 2.42 2.205 2.85 ;
            RECT 1.995 2.42 2.205 3.415 ;
            RECT 2.815 1.81 3.025 2.24 ;
        LAYER Metal2 ;
            RECT 0.36 1.015 0.56 2.78 ;
            RECT 2.82 1.51 3.02 2.235 ;
    END
END divider_wp0p3_lp0p4_s2_wn1p0_ln4p0_f1
END LIBRARY

