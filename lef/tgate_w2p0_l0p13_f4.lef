# tgate_w2p0_l0p13_f4.lef: written by pitchbank from the cell drawing
VERSION 5.8 ;
MACRO tgate_w2p0_l0p13_f4
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 4.2 BY 3.73 ;
    PIN A
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 1.135 1.865 3.065 2.065 ;
        END
    END A
    PIN B
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 0.315 1.045 3.885 1.245 ;
        END
    END B
    PIN EN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 0.51 1.455 1.23 1.655 ;
        END
    END EN
    PIN ENB
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 1.33 2.275 2.05 2.475 ;
        END
    END ENB
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal1 ;
                RECT 0.24 3.19 3.96 3.49 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.24 0.03 3.96 0.33 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 0.355 0.695 0.565 1.125 ;
            RECT 1.175 0.695 1.385 1.125 ;
            RECT 1.995 0.695 2.205 1.125 ;
            RECT 2.815 0.695 3.025 1.125 ;
            RECT 3.635 0.695 3.845 1.125 ;
            RECT 0.355 2.395 0.565 2.825 ;
            RECT 1.175 2.395 1.385 2.825 ;
            RECT 1.995 2.395 2.205 2.825 ;
            RECT 2.815 2.395 3.025 2.825 ;
            RECT 3.635 2.395 3.845 2.825 ;
            RECT 0.765 1.305 0.975 1.735 ;
            RECT 1.585 1.785 1.795 2.215 ;
        LAYER Metal2 ;
            RECT 0.36 0.765 0.56 2.755 ;
            RECT 2 0.765 2.2 2.755 ;
            RECT 3.64 0.765 3.84 2.755 ;
            RECT 0.77 1.175 0.97 1.9 ;
            RECT 1.18 0.765 1.38 2.755 ;
            RECT 2.82 0.765 3.02 2.755 ;
            RECT 1.59 1.825 1.79 2.55 ;
    END
END tgate_w2p0_l0p13_f4
END LIBRARY

