# tgate_w2p0_l0p13_f4.lef: written by pitchbank from the cell drawing
VERSION 5.8 ;
MACRO tgate_w2p0_l0p13_f4
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 2.96 BY 3.46 ;
    PIN A
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.315 0.965 2.645 1.165 ;
        END
    END A
    PIN B
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.825 2.085 2.135 2.285 ;
        END
    END B
    PIN EN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.31 0.51 2.65 0.67 ;
        END
    END EN
    PIN ENB
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.31 2.58 2.65 2.74 ;
        END
    END ENB
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal1 ;
                RECT 0.31 2.92 2.65 3.22 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.31 0.03 2.65 0.33 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 0.355 0.85 0.565 1.28 ;
            RECT 0.865 0.85 1.075 1.28 ;
            RECT 1.375 0.85 1.585 1.28 ;
            RECT 1.885 0.85 2.095 1.28 ;
            RECT 2.395 0.85 2.605 1.28 ;
            RECT 0.355 1.97 0.565 2.4 ;
            RECT 0.865 1.97 1.075 2.4 ;
            RECT 1.375 1.97 1.585 2.4 ;
            RECT 1.885 1.97 2.095 2.4 ;
            RECT 2.395 1.97 2.605 2.4 ;
            RECT 0.355 0.85 0.565 2.4 ;
            RECT 0.865 0.85 1.075 2.4 ;
            RECT 1.375 0.85 1.585 2.4 ;
            RECT 1.885 0.85 2.095 2.4 ;
            RECT 2.395 0.85 2.605 2.4 ;
    END
END tgate_w2p0_l0p13_f4
END LIBRARY

