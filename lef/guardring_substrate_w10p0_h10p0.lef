# guardring_substrate_w10p0_h10p0.lef: written by pitchbank from the cell drawing
VERSION 5.8 ;
MACRO guardring_substrate_w10p0_h10p0
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 10.72 BY 10.72 ;
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.03 0.03 10.69 0.33 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 0.03 10.39 10.69 10.69 ;
            RECT 0.03 0.33 0.33 10.39 ;
            RECT 10.39 0.33 10.69 10.39 ;
    END
END guardring_substrate_w10p0_h10p0
END LIBRARY

