# capgrid_r18_c14_d1_s14p38.lef: written by pitchbank from the cell drawing
VERSION 5.8 ;
MACRO capgrid_r18_c14_d1_s14p38
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 212.42 BY 272.34 ;
    PIN CapA
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER TopMetal2 ;
                RECT 22.82 270.34 24.82 272.34 ;
        END
    END CapA
    PIN CapB1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER TopMetal2 ;
                RECT 82.74 270.34 84.74 272.34 ;
        END
    END CapB1
    PIN CapB2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER TopMetal2 ;
                RECT 142.66 270.34 144.66 272.34 ;
        END
    END CapB2
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal5 ;
                RECT 0.32 0.32 212.1 1.65 ;
        END
    END VSS
    OBS
        LAYER Metal5 ;
            RECT 0.32 1.65 212.1 272.02 ;
        LAYER TopMetal1 ;
            RECT 17.15 17.15 30.49 30.49 ;
            RECT 17.15 32.13 30.49 45.47 ;
            RECT 17.15 47.11 30.49 60.45 ;
            RECT 17.15 62.09 30.49 75.43 ;
            RECT 17.15 77.07 30.49 90.41 ;
            RECT 17.15 92.05 30.49 105.39 ;
            RECT 17.15 107.03 30.49 120.37 ;
            RECT 17.15 122.01 30.49 135.35 ;
            RECT 17.15 136.99 30.49 150.33 ;
            RECT 17.15 151.97 30.49 165.31 ;
            RECT 17.15 166.95 30.49 180.29 ;
            RECT 17.15 181.93 30.49 195.27 ;
            RECT 17.15 196.91 30.49 210.25 ;
            RECT 17.15 211.89 30.49 225.23 ;
            RECT 17.15 226.87 30.49 240.21 ;
            RECT 17.15 241.85 30.49 255.19 ;
            RECT 32.13 17.15 45.47 30.49 ;
            RECT 32.13 32.13 45.47 45.47 ;
            RECT 32.13 47.11 45.47 60.45 ;
            RECT 32.13 62.09 45.47 75.43 ;
            RECT 32.13 77.07 45.47 90.41 ;
            RECT 32.13 92.05 45.47 105.39 ;
            RECT 32.13 107.03 45.47 120.37 ;
            RECT 32.13 122.01 45.47 135.35 ;
            RECT 32.13 136.99 45.47 150.33 ;
            RECT 32.13 151.97 45.47 165.31 ;
            RECT 32.13 166.95 45.47 180.29 ;
            RECT 32.13 181.93 45.47 195.27 ;
            RECT 32.13 196.91 45.47 210.25 ;
            RECT 32.13 211.89 45.47 225.23 ;
            RECT 32.13 226.87 45.47 240.21 ;
            RECT 32.13 241.85 45.47 255.19 ;
            RECT 47.11 17.15 60.45 30.49 ;
            RECT 47.11 32.13 60.45 45.47 ;
            RECT 47.11 47.11 60.45 60.45 ;
            RECT 47.11 62.09 60.45 75.43 ;
            RECT 47.11 77.07 60.45 90.41 ;
            RECT 47.11 92.05 60.45 105.39 ;
            RECT 47.11 107.03 60.45 120.37 ;
            RECT 47.11 122.01 60.45 135.35 ;
            RECT 47.11 136.99 60.45 150.33 ;
            RECT 47.11 151.97 60.45 165.31 ;
            RECT 47.11 166.95 60.45 180.29 ;
            RECT 47.11 181.93 60.45 195.27 ;
            RECT 47.11 196.91 60.45 210.25 ;
            RECT 47.11 211.89 60.45 225.23 ;
            RECT 47.11 226.87 60.45 240.21 ;
            RECT 47.11 241.85 60.45 255.19 ;
            RECT 62.09 17.15 75.43 30.49 ;
            RECT 62.09 32.13 75.43 45.47 ;
            RECT 62.09 47.11 75.43 60.45 ;
            RECT 62.09 62.09 75.43 75.43 ;
            RECT 62.09 77.07 75.43 90.41 ;
            RECT 62.09 92.05 75.43 105.39 ;
            RECT 62.09 107.03 75.43 120.37 ;
            RECT 62.09 122.01 75.43 135.35 ;
            RECT 62.09 136.99 75.43 150.33 ;
            RECT 62.09 151.97 75.43 165.31 ;
            RECT 62.09 166.95 75.43 180.29 ;
            RECT 62.09 181.93 75.43 195.27 ;
            RECT 62.09 196.91 75.43 210.25 ;
            RECT 62.09 211.89 75.43 225.23 ;
            RECT 62.09 226.87 75.43 240.21 ;
            RECT 62.09 241.85 75.43 255.19 ;
            RECT 77.07 17.15 90.41 30.49 ;
            RECT 77.07 32.13 90.41 45.47 ;
            RECT 77.07 47.11 90.41 60.45 ;
            RECT 77.07 62.09 90.41 75.43 ;
            RECT 77.07 77.07 90.41 90.41 ;
            RECT 77.07 92.05 90.41 105.39 ;
            RECT 77.07 107.03 90.41 120.37 ;
            RECT 77.07 122.01 90.41 135.35 ;
            RECT 77.07 136.99 90.41 150.33 ;
            RECT 77.07 151.97 90.41 165.31 ;
            RECT 77.07 166.95 90.41 180.29 ;
            RECT 77.07 181.93 90.41 195.27 ;
            RECT 77.07 196.91 90.41 210.25 ;
            RECT 77.07 211.89 90.41 225.23 ;
            RECT 77.07 226.87 90.41 240.21 ;
            RECT 77.07 241.85 90.41 255.19 ;
            RECT 92.05 17.15 105.39 30.49 ;
            RECT 92.05 32.13 105.39 45.47 ;
            RECT 92.05 47.11 105.39 60.45 ;
            RECT 92.05 62.09 105.39 75.43 ;
            RECT 92.05 77.07 105.39 90.41 ;
            RECT 92.05 92.05 105.39 105.39 ;
            RECT 92.05 107.03 105.39 120.37 ;
            RECT 92.05 122.01 105.39 135.35 ;
            RECT 92.05 136.99 105.39 150.33 ;
            RECT 92.05 151.97 105.39 165.31 ;
            RECT 92.05 166.95 105.39 180.29 ;
            RECT 92.05 181.93 105.39 195.27 ;
            RECT 92.05 196.91 105.39 210.25 ;
            RECT 92.05 211.89 105.39 225.23 ;
            RECT 92.05 226.87 105.39 240.21 ;
            RECT 92.05 241.85 105.39 255.19 ;
            RECT 107.03 17.15 120.37 30.49 ;
            RECT 107.03 32.13 120.37 45.47 ;
            RECT 107.03 47.11 120.37 60.45 ;
            RECT 107.03 62.09 120.37 75.43 ;
            RECT 107.03 77.07 120.37 90.41 ;
            RECT 107.03 92.05 120.37 105.39 ;
            RECT 107.03 107.03 120.37 120.37 ;
            RECT 107.03 122.01 120.37 135.35 ;
            RECT 107.03 136.99 120.37 150.33 ;
            RECT 107.03 151.97 120.37 165.31 ;
            RECT 107.03 166.95 120.37 180.29 ;
            RECT 107.03 181.93 120.37 195.27 ;
            RECT 107.03 196.91 120.37 210.25 ;
            RECT 107.03 211.89 120.37 225.23 ;
            RECT 107.03 226.87 120.37 240.21 ;
            RECT 107.03 241.85 120.37 255.19 ;
            RECT 122.01 17.15 135.35 30.49 ;
            RECT 122.01 32.13 135.35 45.47 ;
            RECT 122.01 47.11 135.35 60.45 ;
            RECT 122.01 62.09 135.35 75.43 ;
            RECT 122.01 77.07 135.35 90.41 ;
            RECT 122.01 92.05 135.35 105.39 ;
            RECT 122.01 107.03 135.35 120.37 ;
            RECT 122.01 122.01 135.35 135.35 ;
            RECT 122.01 136.99 135.35 150.33 ;
            RECT 122.01 151.97 135.35 165.31 ;
            RECT 122.01 166.95 135.35 180.29 ;
            RECT 122.01 181.93 135.35 195.27 ;
            RECT 122.01 196.91 135.35 210.25 ;
            RECT 122.01 211.89 135.35 225.23 ;
            RECT 122.01 226.87 135.35 240.21 ;
            RECT 122.01 241.85 135.35 255.19 ;
            RECT 136.99 17.15 150.33 30.49 ;
            RECT 136.99 32.13 150.33 45.47 ;
            RECT 136.99 47.11 150.33 60.45 ;
            RECT 136.99 62.09 150.33 75.43 ;
            RECT 136.99 77.07 150.33 90.41 ;
            RECT 136.99 92.05 150.33 105.39 ;
            RECT 136.99 107.03 150.33 120.37 ;
            RECT 136.99 122.01 150.33 135.35 ;
            RECT 136.99 136.99 150.33 150.33 ;
            RECT 136.99 151.97 150.33 165.31 ;
            RECT 136.99 166.95 150.33 180.29 ;
            RECT 136.99 181.93 150.33 195.27 ;
            RECT 136.99 196.91 150.33 210.25 ;
            RECT 136.99 211.89 150.33 225.23 ;
            RECT 136.99 226.87 150.33 240.21 ;
            RECT 136.99 241.85 150.33 255.19 ;
            RECT 151.97 17.15 165.31 30.49 ;
            RECT 151.97 32.13 165.31 45.47 ;
            RECT 151.97 47.11 165.31 60.45 ;
            RECT 151.97 62.09 165.31 75.43 ;
            RECT 151.97 77.07 165.31 90.41 ;
            RECT 151.97 92.05 165.31 105.39 ;
            RECT 151.97 107.03 165.31 120.37 ;
            RECT 151.97 122.01 165.31 135.35 ;
            RECT 151.97 136.99 165.31 150.33 ;
            RECT 151.97 151.97 165.31 165.31 ;
            RECT 151.97 166.95 165.31 180.29 ;
            RECT 151.97 181.93 165.31 195.27 ;
            RECT 151.97 196.91 165.31 210.25 ;
            RECT 151.97 211.89 165.31 225.23 ;
            RECT 151.97 226.87 165.31 240.21 ;
            RECT 151.97 241.85 165.31 255.19 ;
            RECT 166.95 17.15 180.29 30.49 ;
            RECT 166.95 32.13 180.29 45.47 ;
            RECT 166.95 47.11 180.29 60.45 ;
            RECT 166.95 62.09 180.29 75.43 ;
            RECT 166.95 77.07 180.29 90.41 ;
            RECT 166.95 92.05 180.29 105.39 ;
            RECT 166.95 107.03 180.29 120.37 ;
            RECT 166.95 122.01 180.29 135.35 ;
            RECT 166.95 136.99 180.29 150.33 ;
            RECT 166.95 151.97 180.29 165.31 ;
            RECT 166.95 166.95 180.29 180.29 ;
            RECT 166.95 181.93 180.29 195.27 ;
            RECT 166.95 196.91 180.29 210.25 ;
            RECT 166.95 211.89 180.29 225.23 ;
            RECT 166.95 226.87 180.29 240.21 ;
            RECT 166.95 241.85 180.29 255.19 ;
            RECT 181.93 17.15 195.27 30.49 ;
            RECT 181.93 32.13 195.27 45.47 ;
            RECT 181.93 47.11 195.27 60.45 ;
            RECT 181.93 62.09 195.27 75.43 ;
            RECT 181.93 77.07 195.27 90.41 ;
            RECT 181.93 92.05 195.27 105.39 ;
            RECT 181.93 107.03 195.27 120.37 ;
            RECT 181.93 122.01 195.27 135.35 ;
            RECT 181.93 136.99 195.27 150.33 ;
            RECT 181.93 151.97 195.27 165.31 ;
            RECT 181.93 166.95 195.27 180.29 ;
            RECT 181.93 181.93 195.27 195.27 ;
            RECT 181.93 196.91 195.27 210.25 ;
            RECT 181.93 211.89 195.27 225.23 ;
            RECT 181.93 226.87 195.27 240.21 ;
            RECT 181.93 241.85 195.27 255.19 ;
            RECT 30.49 17.15 32.13 30.49 ;
            RECT 17.15 30.49 30.49 32.13 ;
            RECT 30.49 30.49 32.13 32.13 ;
            RECT 30.49 32.13 32.13 45.47 ;
            RECT 17.15 45.47 30.49 47.11 ;
            RECT 30.49 45.47 32.13 47.11 ;
            RECT 30.49 47.11 32.13 60.45 ;
            RECT 17.15 60.45 30.49 62.09 ;
            RECT 30.49 60.45 32.13 62.09 ;
            RECT 30.49 62.09 32.13 75.43 ;
            RECT 17.15 75.43 30.49 77.07 ;
            RECT 30.49 75.43 32.13 77.07 ;
            RECT 30.49 77.07 32.13 90.41 ;
            RECT 17.15 90.41 30.49 92.05 ;
            RECT 30.49 90.41 32.13 92.05 ;
            RECT 30.49 92.05 32.13 105.39 ;
            RECT 17.15 105.39 30.49 107.03 ;
            RECT 30.49 105.39 32.13 107.03 ;
            RECT 30.49 107.03 32.13 120.37 ;
            RECT 17.15 120.37 30.49 122.01 ;
            RECT 30.49 120.37 32.13 122.01 ;
            RECT 30.49 122.01 32.13 135.35 ;
            RECT 17.15 135.35 30.49 136.99 ;
            RECT 30.49 135.35 32.13 136.99 ;
            RECT 30.49 136.99 32.13 150.33 ;
            RECT 17.15 150.33 30.49 151.97 ;
            RECT 30.49 150.33 32.13 151.97 ;
            RECT 30.49 151.97 32.13 165.31 ;
            RECT 17.15 165.31 30.49 166.95 ;
            RECT 30.49 165.31 32.13 166.95 ;
            RECT 30.49 166.95 32.13 180.29 ;
            RECT 17.15 180.29 30.49 181.93 ;
            RECT 30.49 180.29 32.13 181.93 ;
            RECT 30.49 181.93 32.13 195.27 ;
            RECT 17.15 195.27 30.49 196.91 ;
            RECT 30.49 195.27 32.13 196.91 ;
            RECT 30.49 196.91 32.13 210.25 ;
            RECT 17.15 210.25 30.49 211.89 ;
            RECT 30.49 210.25 32.13 211.89 ;
            RECT 30.49 211.89 32.13 225.23 ;
            RECT 17.15 225.23 30.49 226.87 ;
            RECT 30.49 225.23 32.13 226.87 ;
            RECT 30.49 226.87 32.13 240.21 ;
            RECT 17.15 240.21 30.49 241.85 ;
            RECT 30.49 240.21 32.13 241.85 ;
            RECT 30.49 241.85 32.13 255.19 ;
            RECT 45.47 17.15 47.11 30.49 ;
            RECT 32.13 30.49 45.47 32.13 ;
            RECT 45.47 30.49 47.11 32.13 ;
            RECT 45.47 32.13 47.11 45.47 ;
            RECT 32.13 45.47 45.47 47.11 ;
            RECT 45.47 45.47 47.11 47.11 ;
            RECT 45.47 47.11 47.11 60.45 ;
            RECT 32.13 60.45 45.47 62.09 ;
            RECT 45.47 60.45 47.11 62.09 ;
            RECT 45.47 62.09 47.11 75.43 ;
            RECT 32.13 75.43 45.47 77.07 ;
            RECT 45.47 75.43 47.11 77.07 ;
            RECT 45.47 77.07 47.11 90.41 ;
            RECT 32.13 90.41 45.47 92.05 ;
            RECT 45.47 90.41 47.11 92.05 ;
            RECT 45.47 92.05 47.11 105.39 ;
            RECT 32.13 105.39 45.47 107.03 ;
            RECT 45.47 105.39 47.11 107.03 ;
            RECT 45.47 107.03 47.11 120.37 ;
            RECT 32.13 120.37 45.47 122.01 ;
            RECT 45.47 120.37 47.11 122.01 ;
            RECT 45.47 122.01 47.11 135.35 ;
            RECT 32.13 135.35 45.47 136.99 ;
            RECT 45.47 135.35 47.11 136.99 ;
            RECT 45.47 136.99 47.11 150.33 ;
            RECT 32.13 150.33 45.47 151.97 ;
            RECT 45.47 150.33 47.11 151.97 ;
            RECT 45.47 151.97 47.11 165.31 ;
            RECT 32.13 165.31 45.47 166.95 ;
            RECT 45.47 165.31 47.11 166.95 ;
            RECT 45.47 166.95 47.11 180.29 ;
            RECT 32.13 180.29 45.47 181.93 ;
            RECT 45.47 180.29 47.11 181.93 ;
            RECT 45.47 181.93 47.11 195.27 ;
            RECT 32.13 195.27 45.47 196.91 ;
            RECT 45.47 195.27 47.11 196.91 ;
            RECT 45.47 196.91 47.11 210.25 ;
            RECT 32.13 210.25 45.47 211.89 ;
            RECT 45.47 210.25 47.11 211.89 ;
            RECT 45.47 211.89 47.11 225.23 ;
            RECT 32.13 225.23 45.47 226.87 ;
            RECT 45.47 225.23 47.11 226.87 ;
            RECT 45.47 226.87 47.11 240.21 ;
            RECT 32.13 240.21 45.47 241.85 ;
            RECT 45.47 240.21 47.11 241.85 ;
            RECT 45.47 241.85 47.11 255.19 ;
            RECT 60.45 17.15 62.09 30.49 ;
            RECT 47.11 30.49 60.45 32.13 ;
            RECT 60.45 30.49 62.09 32.13 ;
            RECT 60.45 32.13 62.09 45.47 ;
            RECT 47.11 45.47 60.45 47.11 ;
            RECT 60.45 45.47 62.09 47.11 ;
            RECT 60.45 47.11 62.09 60.45 ;
            RECT 47.11 60.45 60.45 62.09 ;
            RECT 60.45 60.45 62.09 62.09 ;
            RECT 60.45 62.09 62.09 75.43 ;
            RECT 47.11 75.43 60.45 77.07 ;
            RECT 60.45 75.43 62.09 77.07 ;
            RECT 60.45 77.07 62.09 90.41 ;
            RECT 47.11 90.41 60.45 92.05 ;
            RECT 60.45 90.41 62.09 92.05 ;
            RECT 60.45 92.05 62.09 105.39 ;
            RECT 47.11 105.39 60.45 107.03 ;
            RECT 60.45 105.39 62.09 107.03 ;
            RECT 60.45 107.03 62.09 120.37 ;
            RECT 47.11 120.37 60.45 122.01 ;
            RECT 60.45 120.37 62.09 122.01 ;
            RECT 60.45 122.01 62.09 135.35 ;
            RECT 47.11 135.35 60.45 136.99 ;
            RECT 60.45 135.35 62.09 136.99 ;
            RECT 60.45 136.99 62.09 150.33 ;
            RECT 47.11 150.33 60.45 151.97 ;
            RECT 60.45 150.33 62.09 151.97 ;
            RECT 60.45 151.97 62.09 165.31 ;
            RECT 47.11 165.31 60.45 166.95 ;
            RECT 60.45 165.31 62.09 166.95 ;
            RECT 60.45 166.95 62.09 180.29 ;
            RECT 47.11 180.29 60.45 181.93 ;
            RECT 60.45 180.29 62.09 181.93 ;
            RECT 60.45 181.93 62.09 195.27 ;
            RECT 47.11 195.27 60.45 196.91 ;
            RECT 60.45 195.27 62.09 196.91 ;
            RECT 60.45 196.91 62.09 210.25 ;
            RECT 47.11 210.25 60.45 211.89 ;
            RECT 60.45 210.25 62.09 211.89 ;
            RECT 60.45 211.89 62.09 225.23 ;
            RECT 47.11 225.23 60.45 226.87 ;
            RECT 60.45 225.23 62.09 226.87 ;
            RECT 60.45 226.87 62.09 240.21 ;
            RECT 47.11 240.21 60.45 241.85 ;
            RECT 60.45 240.21 62.09 241.85 ;
            RECT 60.45 241.85 62.09 255.19 ;
            RECT 62.09 30.49 75.43 32.13 ;
            RECT 62.09 45.47 75.43 47.11 ;
            RECT 62.09 60.45 75.43 62.09 ;
            RECT 62.09 75.43 75.43 77.07 ;
            RECT 62.09 90.41 75.43 92.05 ;
            RECT 62.09 105.39 75.43 107.03 ;
            RECT 62.09 120.37 75.43 122.01 ;
            RECT 62.09 135.35 75.43 136.99 ;
            RECT 62.09 150.33 75.43 151.97 ;
            RECT 62.09 165.31 75.43 166.95 ;
            RECT 62.09 180.29 75.43 181.93 ;
            RECT 62.09 195.27 75.43 196.91 ;
            RECT 62.09 210.25 75.43 211.89 ;
            RECT 62.09 225.23 75.43 226.87 ;
            RECT 62.09 240.21 75.43 241.85 ;
            RECT 90.41 17.15 92.05 30.49 ;
            RECT 77.07 30.49 90.41 32.13 ;
            RECT 90.41 30.49 92.05 32.13 ;
            RECT 90.41 32.13 92.05 45.47 ;
            RECT 77.07 45.47 90.41 47.11 ;
            RECT 90.41 45.47 92.05 47.11 ;
            RECT 90.41 47.11 92.05 60.45 ;
            RECT 77.07 60.45 90.41 62.09 ;
            RECT 90.41 60.45 92.05 62.09 ;
            RECT 90.41 62.09 92.05 75.43 ;
            RECT 77.07 75.43 90.41 77.07 ;
            RECT 90.41 75.43 92.05 77.07 ;
            RECT 90.41 77.07 92.05 90.41 ;
            RECT 77.07 90.41 90.41 92.05 ;
            RECT 90.41 90.41 92.05 92.05 ;
            RECT 90.41 92.05 92.05 105.39 ;
            RECT 77.07 105.39 90.41 107.03 ;
            RECT 90.41 105.39 92.05 107.03 ;
            RECT 90.41 107.03 92.05 120.37 ;
            RECT 77.07 120.37 90.41 122.01 ;
            RECT 90.41 120.37 92.05 122.01 ;
            RECT 90.41 122.01 92.05 135.35 ;
            RECT 77.07 135.35 90.41 136.99 ;
            RECT 90.41 135.35 92.05 136.99 ;
            RECT 90.41 136.99 92.05 150.33 ;
            RECT 77.07 150.33 90.41 151.97 ;
            RECT 90.41 150.33 92.05 151.97 ;
            RECT 90.41 151.97 92.05 165.31 ;
            RECT 77.07 165.31 90.41 166.95 ;
            RECT 90.41 165.31 92.05 166.95 ;
            RECT 90.41 166.95 92.05 180.29 ;
            RECT 77.07 180.29 90.41 181.93 ;
            RECT 90.41 180.29 92.05 181.93 ;
            RECT 90.41 181.93 92.05 195.27 ;
            RECT 77.07 195.27 90.41 196.91 ;
            RECT 90.41 195.27 92.05 196.91 ;
            RECT 90.41 196.91 92.05 210.25 ;
            RECT 77.07 210.25 90.41 211.89 ;
            RECT 90.41 210.25 92.05 211.89 ;
            RECT 90.41 211.89 92.05 225.23 ;
            RECT 77.07 225.23 90.41 226.87 ;
            RECT 90.41 225.23 92.05 226.87 ;
            RECT 90.41 226.87 92.05 240.21 ;
            RECT 77.07 240.21 90.41 241.85 ;
            RECT 90.41 240.21 92.05 241.85 ;
            RECT 90.41 241.85 92.05 255.19 ;
            RECT 105.39 17.15 107.03 30.49 ;
            RECT 92.05 30.49 105.39 32.13 ;
            RECT 105.39 30.49 107.03 32.13 ;
            RECT 105.39 32.13 107.03 45.47 ;
            RECT 92.05 45.47 105.39 47.11 ;
            RECT 105.39 45.47 107.03 47.11 ;
            RECT 105.39 47.11 107.03 60.45 ;
            RECT 92.05 60.45 105.39 62.09 ;
            RECT 105.39 60.45 107.03 62.09 ;
            RECT 105.39 62.09 107.03 75.43 ;
            RECT 92.05 75.43 105.39 77.07 ;
            RECT 105.39 75.43 107.03 77.07 ;
            RECT 105.39 77.07 107.03 90.41 ;
            RECT 92.05 90.41 105.39 92.05 ;
            RECT 105.39 90.41 107.03 92.05 ;
            RECT 105.39 92.05 107.03 105.39 ;
            RECT 92.05 105.39 105.39 107.03 ;
            RECT 105.39 105.39 107.03 107.03 ;
            RECT 105.39 107.03 107.03 120.37 ;
            RECT 92.05 120.37 105.39 122.01 ;
            RECT 105.39 120.37 107.03 122.01 ;
            RECT 105.39 122.01 107.03 135.35 ;
            RECT 92.05 135.35 105.39 136.99 ;
            RECT 105.39 135.35 107.03 136.99 ;
            RECT 105.39 136.99 107.03 150.33 ;
            RECT 92.05 150.33 105.39 151.97 ;
            RECT 105.39 150.33 107.03 151.97 ;
            RECT 105.39 151.97 107.03 165.31 ;
            RECT 92.05 165.31 105.39 166.95 ;
            RECT 105.39 165.31 107.03 166.95 ;
            RECT 105.39 166.95 107.03 180.29 ;
            RECT 92.05 180.29 105.39 181.93 ;
            RECT 105.39 180.29 107.03 181.93 ;
            RECT 105.39 181.93 107.03 195.27 ;
            RECT 92.05 195.27 105.39 196.91 ;
            RECT 105.39 195.27 107.03 196.91 ;
            RECT 105.39 196.91 107.03 210.25 ;
            RECT 92.05 210.25 105.39 211.89 ;
            RECT 105.39 210.25 107.03 211.89 ;
            RECT 105.39 211.89 107.03 225.23 ;
            RECT 92.05 225.23 105.39 226.87 ;
            RECT 105.39 225.23 107.03 226.87 ;
            RECT 105.39 226.87 107.03 240.21 ;
            RECT 92.05 240.21 105.39 241.85 ;
            RECT 105.39 240.21 107.03 241.85 ;
            RECT 105.39 241.85 107.03 255.19 ;
            RECT 120.37 17.15 122.01 30.49 ;
            RECT 107.03 30.49 120.37 32.13 ;
            RECT 120.37 30.49 122.01 32.13 ;
            RECT 120.37 32.13 122.01 45.47 ;
            RECT 107.03 45.47 120.37 47.11 ;
            RECT 120.37 45.47 122.01 47.11 ;
            RECT 120.37 47.11 122.01 60.45 ;
            RECT 107.03 60.45 120.37 62.09 ;
            RECT 120.37 60.45 122.01 62.09 ;
            RECT 120.37 62.09 122.01 75.43 ;
            RECT 107.03 75.43 120.37 77.07 ;
            RECT 120.37 75.43 122.01 77.07 ;
            RECT 120.37 77.07 122.01 90.41 ;
            RECT 107.03 90.41 120.37 92.05 ;
            RECT 120.37 90.41 122.01 92.05 ;
            RECT 120.37 92.05 122.01 105.39 ;
            RECT 107.03 105.39 120.37 107.03 ;
            RECT 120.37 105.39 122.01 107.03 ;
            RECT 120.37 107.03 122.01 120.37 ;
            RECT 107.03 120.37 120.37 122.01 ;
            RECT 120.37 120.37 122.01 122.01 ;
            RECT 120.37 122.01 122.01 135.35 ;
            RECT 107.03 135.35 120.37 136.99 ;
            RECT 120.37 135.35 122.01 136.99 ;
            RECT 120.37 136.99 122.01 150.33 ;
            RECT 107.03 150.33 120.37 151.97 ;
            RECT 120.37 150.33 122.01 151.97 ;
            RECT 120.37 151.97 122.01 165.31 ;
            RECT 107.03 165.31 120.37 166.95 ;
            RECT 120.37 165.31 122.01 166.95 ;
            RECT 120.37 166.95 122.01 180.29 ;
            RECT 107.03 180.29 120.37 181.93 ;
            RECT 120.37 180.29 122.01 181.93 ;
            RECT 120.37 181.93 122.01 195.27 ;
            RECT 107.03 195.27 120.37 196.91 ;
            RECT 120.37 195.27 122.01 196.91 ;
            RECT 120.37 196.91 122.01 210.25 ;
            RECT 107.03 210.25 120.37 211.89 ;
            RECT 120.37 210.25 122.01 211.89 ;
            RECT 120.37 211.89 122.01 225.23 ;
            RECT 107.03 225.23 120.37 226.87 ;
            RECT 120.37 225.23 122.01 226.87 ;
            RECT 120.37 226.87 122.01 240.21 ;
            RECT 107.03 240.21 120.37 241.85 ;
            RECT 120.37 240.21 122.01 241.85 ;
            RECT 120.37 241.85 122.01 255.19 ;
            RECT 122.01 30.49 135.35 32.13 ;
            RECT 122.01 45.47 135.35 47.11 ;
            RECT 122.01 60.45 135.35 62.09 ;
            RECT 122.01 75.43 135.35 77.07 ;
            RECT 122.01 90.41 135.35 92.05 ;
            RECT 122.01 105.39 135.35 107.03 ;
            RECT 122.01 120.37 135.35 122.01 ;
            RECT 122.01 135.35 135.35 136.99 ;
            RECT 122.01 150.33 135.35 151.97 ;
            RECT 122.01 165.31 135.35 166.95 ;
            RECT 122.01 180.29 135.35 181.93 ;
            RECT 122.01 195.27 135.35 196.91 ;
            RECT 122.01 210.25 135.35 211.89 ;
            RECT 122.01 225.23 135.35 226.87 ;
            RECT 122.01 240.21 135.35 241.85 ;
            RECT 150.33 17.15 151.97 30.49 ;
            RECT 136.99 30.49 150.33 32.13 ;
            RECT 150.33 30.49 151.97 32.13 ;
            RECT 150.33 32.13 151.97 45.47 ;
            RECT 136.99 45.47 150.33 47.11 ;
            RECT 150.33 45.47 151.97 47.11 ;
            RECT 150.33 47.11 151.97 60.45 ;
            RECT 136.99 60.45 150.33 62.09 ;
            RECT 150.33 60.45 151.97 62.09 ;
            RECT 150.33 62.09 151.97 75.43 ;
            RECT 136.99 75.43 150.33 77.07 ;
            RECT 150.33 75.43 151.97 77.07 ;
            RECT 150.33 77.07 151.97 90.41 ;
            RECT 136.99 90.41 150.33 92.05 ;
            RECT 150.33 90.41 151.97 92.05 ;
            RECT 150.33 92.05 151.97 105.39 ;
            RECT 136.99 105.39 150.33 107.03 ;
            RECT 150.33 105.39 151.97 107.03 ;
            RECT 150.33 107.03 151.97 120.37 ;
            RECT 136.99 120.37 150.33 122.01 ;
            RECT 150.33 120.37 151.97 122.01 ;
            RECT 150.33 122.01 151.97 135.35 ;
            RECT 136.99 135.35 150.33 136.99 ;
            RECT 150.33 135.35 151.97 136.99 ;
            RECT 150.33 136.99 151.97 150.33 ;
            RECT 136.99 150.33 150.33 151.97 ;
            RECT 150.33 150.33 151.97 151.97 ;
            RECT 150.33 151.97 151.97 165.31 ;
            RECT 136.99 165.31 150.33 166.95 ;
            RECT 150.33 165.31 151.97 166.95 ;
            RECT 150.33 166.95 151.97 180.29 ;
            RECT 136.99 180.29 150.33 181.93 ;
            RECT 150.33 180.29 151.97 181.93 ;
            RECT 150.33 181.93 151.97 195.27 ;
            RECT 136.99 195.27 150.33 196.91 ;
            RECT 150.33 195.27 151.97 196.91 ;
            RECT 150.33 196.91 151.97 210.25 ;
            RECT 136.99 210.25 150.33 211.89 ;
            RECT 150.33 210.25 151.97 211.89 ;
            RECT 150.33 211.89 151.97 225.23 ;
            RECT 136.99 225.23 150.33 226.87 ;
            RECT 150.33 225.23 151.97 226.87 ;
            RECT 150.33 226.87 151.97 240.21 ;
            RECT 136.99 240.21 150.33 241.85 ;
            RECT 150.33 240.21 151.97 241.85 ;
            RECT 150.33 241.85 151.97 255.19 ;
            RECT 165.31 17.15 166.95 30.49 ;
            RECT 151.97 30.49 165.31 32.13 ;
            RECT 165.31 30.49 166.95 32.13 ;
            RECT 165.31 32.13 166.95 45.47 ;
            RECT 151.97 45.47 165.31 47.11 ;
            RECT 165.31 45.47 166.95 47.11 ;
            RECT 165.31 47.11 166.95 60.45 ;
            RECT 151.97 60.45 165.31 62.09 ;
            RECT 165.31 60.45 166.95 62.09 ;
            RECT 165.31 62.09 166.95 75.43 ;
            RECT 151.97 75.43 165.31 77.07 ;
            RECT 165.31 75.43 166.95 77.07 ;
            RECT 165.31 77.07 166.95 90.41 ;
            RECT 151.97 90.41 165.31 92.05 ;
            RECT 165.31 90.41 166.95 92.05 ;
            RECT 165.31 92.05 166.95 105.39 ;
            RECT 151.97 105.39 165.31 107.03 ;
            RECT 165.31 105.39 166.95 107.03 ;
            RECT 165.31 107.03 166.95 120.37 ;
            RECT 151.97 120.37 165.31 122.01 ;
            RECT 165.31 120.37 166.95 122.01 ;
            RECT 165.31 122.01 166.95 135.35 ;
            RECT 151.97 135.35 165.31 136.99 ;
            RECT 165.31 135.35 166.95 136.99 ;
            RECT 165.31 136.99 166.95 150.33 ;
            RECT 151.97 150.33 165.31 151.97 ;
            RECT 165.31 150.33 166.95 151.97 ;
            RECT 165.31 151.97 166.95 165.31 ;
            RECT 151.97 165.31 165.31 166.95 ;
            RECT 165.31 165.31 166.95 166.95 ;
            RECT 165.31 166.95 166.95 180.29 ;
            RECT 151.97 180.29 165.31 181.93 ;
            RECT 165.31 180.29 166.95 181.93 ;
            RECT 165.31 181.93 166.95 195.27 ;
            RECT 151.97 195.27 165.31 196.91 ;
            RECT 165.31 195.27 166.95 196.91 ;
            RECT 165.31 196.91 166.95 210.25 ;
            RECT 151.97 210.25 165.31 211.89 ;
            RECT 165.31 210.25 166.95 211.89 ;
            RECT 165.31 211.89 166.95 225.23 ;
            RECT 151.97 225.23 165.31 226.87 ;
            RECT 165.31 225.23 166.95 226.87 ;
            RECT 165.31 226.87 166.95 240.21 ;
            RECT 151.97 240.21 165.31 241.85 ;
            RECT 165.31 240.21 166.95 241.85 ;
            RECT 165.31 241.85 166.95 255.19 ;
            RECT 180.29 17.15 181.93 30.49 ;
            RECT 166.95 30.49 180.29 32.13 ;
            RECT 180.29 30.49 181.93 32.13 ;
            RECT 180.29 32.13 181.93 45.47 ;
            RECT 166.95 45.47 180.29 47.11 ;
            RECT 180.29 45.47 181.93 47.11 ;
            RECT 180.29 47.11 181.93 60.45 ;
            RECT 166.95 60.45 180.29 62.09 ;
            RECT 180.29 60.45 181.93 62.09 ;
            RECT 180.29 62.09 181.93 75.43 ;
            RECT 166.95 75.43 180.29 77.07 ;
            RECT 180.29 75.43 181.93 77.07 ;
            RECT 180.29 77.07 181.93 90.41 ;
            RECT 166.95 90.41 180.29 92.05 ;
            RECT 180.29 90.41 181.93 92.05 ;
            RECT 180.29 92.05 181.93 105.39 ;
            RECT 166.95 105.39 180.29 107.03 ;
            RECT 180.29 105.39 181.93 107.03 ;
            RECT 180.29 107.03 181.93 120.37 ;
            RECT 166.95 120.37 180.29 122.01 ;
            RECT 180.29 120.37 181.93 122.01 ;
            RECT 180.29 122.01 181.93 135.35 ;
            RECT 166.95 135.35 180.29 136.99 ;
            RECT 180.29 135.35 181.93 136.99 ;
            RECT 180.29 136.99 181.93 150.33 ;
            RECT 166.95 150.33 180.29 151.97 ;
            RECT 180.29 150.33 181.93 151.97 ;
            RECT 180.29 151.97 181.93 165.31 ;
            RECT 166.95 165.31 180.29 166.95 ;
            RECT 180.29 165.31 181.93 166.95 ;
            RECT 180.29 166.95 181.93 180.29 ;
            RECT 166.95 180.29 180.29 181.93 ;
            RECT 180.29 180.29 181.93 181.93 ;
            RECT 180.29 181.93 181.93 195.27 ;
            RECT 166.95 195.27 180.29 196.91 ;
            RECT 180.29 195.27 181.93 196.91 ;
            RECT 180.29 196.91 181.93 210.25 ;
            RECT 166.95 210.25 180.29 211.89 ;
            RECT 180.29 210.25 181.93 211.89 ;
            RECT 180.29 211.89 181.93 225.23 ;
            RECT 166.95 225.23 180.29 226.87 ;
            RECT 180.29 225.23 181.93 226.87 ;
            RECT 180.29 226.87 181.93 240.21 ;
            RECT 166.95 240.21 180.29 241.85 ;
            RECT 180.29 240.21 181.93 241.85 ;
            RECT 180.29 241.85 181.93 255.19 ;
            RECT 181.93 30.49 195.27 32.13 ;
            RECT 181.93 45.47 195.27 47.11 ;
            RECT 181.93 60.45 195.27 62.09 ;
            RECT 181.93 75.43 195.27 77.07 ;
            RECT 181.93 90.41 195.27 92.05 ;
            RECT 181.93 105.39 195.27 107.03 ;
            RECT 181.93 120.37 195.27 122.01 ;
            RECT 181.93 135.35 195.27 136.99 ;
            RECT 181.93 150.33 195.27 151.97 ;
            RECT 181.93 165.31 195.27 166.95 ;
            RECT 181.93 180.29 195.27 181.93 ;
            RECT 181.93 195.27 195.27 196.91 ;
            RECT 181.93 210.25 195.27 211.89 ;
            RECT 181.93 225.23 195.27 226.87 ;
            RECT 181.93 240.21 195.27 241.85 ;
            RECT 0 0 212.42 15.51 ;
            RECT 0 256.83 212.42 272.34 ;
            RECT 0 15.51 15.51 256.83 ;
            RECT 196.91 15.51 212.42 256.83 ;
        LAYER TopMetal2 ;
            RECT 22.82 241.85 24.82 270.34 ;
            RECT 82.74 241.85 84.74 270.34 ;
            RECT 142.66 241.85 144.66 270.34 ;
    END
END capgrid_r18_c14_d1_s14p38
END LIBRARY

