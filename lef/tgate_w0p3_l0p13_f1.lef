# tgate_w0p3_l0p13_f1.lef: written by pitchbank from the cell drawing
VERSION 5.8 ;
MACRO tgate_w0p3_l0p13_f1
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 2.56 BY 3.53 ;
    PIN A
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 0.315 0.945 2.245 1.145 ;
        END
    END A
    PIN B
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 0.92 1.765 1.64 1.965 ;
        END
    END B
    PIN EN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 1.33 2.175 2.05 2.375 ;
        END
    END EN
    PIN ENB
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 0.51 1.355 1.23 1.555 ;
        END
    END ENB
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal1 ;
                RECT 0.24 2.99 2.32 3.29 ;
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
            RECT 1.175 0.595 1.385 1.025 ;
            RECT 1.995 0.595 2.205 1.025 ;
            RECT 0.355 2.295 0.565 2.725 ;
            RECT 1.175 2.295 1.385 2.725 ;
            RECT 1.585 1.205 1.795 1.635 ;
            RECT 0.765 1.685 0.975 2.115 ;
        LAYER Metal2 ;
            RECT 0.36 0.9 0.56 2.655 ;
            RECT 2 0.565 2.2 1.29 ;
            RECT 0.77 1.31 0.97 2.045 ;
            RECT 1.18 0.665 1.38 2.655 ;
            RECT 1.59 1.275 1.79 2.42 ;
    END
END tgate_w0p3_l0p13_f1
END LIBRARY

