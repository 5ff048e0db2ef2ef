# tgate_w0p3_l0p13_f1.lef: written by pitchbank from the cell drawing
VERSION 5.8 ;
MACRO tgate_w0p3_l0p13_f1
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 1.43 BY 3.26 ;
    PIN A
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.1 0.965 0.82 1.165 ;
        END
    END A
    PIN B
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.61 1.885 1.33 2.085 ;
        END
    END B
    PIN EN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.31 0.51 1.12 0.67 ;
        END
    END EN
    PIN ENB
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.31 2.38 1.12 2.54 ;
        END
    END ENB
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal1 ;
                RECT 0.31 2.72 1.12 3.02 ;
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
            RECT 0.355 0.85 0.565 1.28 ;
            RECT 0.865 0.85 1.075 1.28 ;
            RECT 0.355 1.77 0.565 2.2 ;
            RECT 0.865 1.77 1.075 2.2 ;
            RECT 0.355 0.85 0.565 2.2 ;
            RECT 0.865 0.85 1.075 2.2 ;
    END
END tgate_w0p3_l0p13_f1
END LIBRARY

