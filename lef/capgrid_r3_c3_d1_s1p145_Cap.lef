# capgrid_r3_c3_d1_s1p145_Cap.lef: written by pitchbank from the cell drawing
VERSION 5.8 ;
MACRO capgrid_r3_c3_d1_s1p145_Cap
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 12.445 BY 12.445 ;
    PIN Cap
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER TopMetal2 ;
                RECT 5.22 10.445 7.22 12.445 ;
        END
    END Cap
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal5 ;
                RECT 0.32 0.32 12.125 1.65 ;
        END
    END VSS
    OBS
        LAYER Metal5 ;
            RECT 0.32 1.65 12.125 12.125 ;
        LAYER TopMetal1 ;
            RECT 5.27 5.27 7.175 7.175 ;
            RECT 0 0 12.445 3.175 ;
            RECT 0 9.27 12.445 12.445 ;
            RECT 0 3.175 3.175 9.27 ;
            RECT 9.27 3.175 12.445 9.27 ;
        LAYER TopMetal2 ;
            RECT 5.22 5.27 7.22 10.445 ;
    END
END capgrid_r3_c3_d1_s1p145_Cap
END LIBRARY

