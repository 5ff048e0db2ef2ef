# sensor_rise.lef: written by pitchbank from the cell drawing
VERSION 5.8 ;
MACRO sensor_rise
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 61.16 BY 66.535 ;
    PIN ChSL
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 1.59 62.98 2.31 63.18 ;
        END
    END ChSL
    PIN ChSLRes
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 6.1 63.8 6.82 64 ;
        END
    END ChSLRes
    PIN ChSen
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 7.74 62.98 8.46 63.18 ;
        END
    END ChSen
    PIN ChFin
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 20.45 62.98 21.17 63.18 ;
        END
    END ChFin
    PIN ChSenEn
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 3.855 62.98 7.015 63.18 ;
        END
    END ChSenEn
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal1 ;
                RECT 0.91 65.325 21.85 65.625 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.91 60.945 21.85 61.245 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 1.025 61.595 1.235 63.555 ;
            RECT 1.025 60.945 1.235 63.555 ;
            RECT 1.845 61.595 2.055 63.555 ;
            RECT 2.665 61.595 2.875 63.555 ;
            RECT 2.665 60.945 2.875 63.555 ;
            RECT 1.435 63.82 1.645 64.25 ;
            RECT 3.485 63.21 3.695 63.64 ;
            RECT 4.305 63.21 4.515 63.64 ;
            RECT 4.305 60.945 4.515 63.64 ;
            RECT 3.485 64.53 3.695 64.96 ;
            RECT 4.305 64.53 4.515 64.96 ;
            RECT 4.305 64.53 4.515 65.625 ;
            RECT 3.895 63.82 4.105 64.25 ;
            RECT 5.125 63.21 5.335 63.64 ;
            RECT 5.945 63.21 6.155 63.64 ;
            RECT 5.945 60.945 6.155 63.64 ;
            RECT 6.765 63.21 6.975 63.64 ;
            RECT 5.125 64.53 5.335 64.96 ;
            RECT 5.125 64.53 5.335 65.625 ;
            RECT 5.945 64.53 6.155 64.96 ;
            RECT 6.765 64.53 6.975 64.96 ;
            RECT 5.535 63.82 5.745 64.25 ;
            RECT 6.355 63.82 6.565 64.25 ;
            RECT 7.585 63.21 7.795 63.64 ;
            RECT 8.405 63.21 8.615 63.64 ;
            RECT 8.405 60.945 8.615 63.64 ;
            RECT 7.585 64.53 7.795 64.96 ;
            RECT 8.405 64.53 8.615 64.96 ;
            RECT 8.405 64.53 8.615 65.625 ;
            RECT 7.995 63.82 8.205 64.25 ;
            RECT 9.225 61.595 9.435 63.555 ;
            RECT 10.045 61.595 10.255 63.555 ;
            RECT 10.865 61.595 11.075 63.555 ;
            RECT 10.865 60.945 11.075 63.555 ;
            RECT 9.635 63.82 9.845 64.25 ;
            RECT 11.685 62.605 11.895 63.545 ;
            RECT 16.605 62.605 16.815 63.545 ;
            RECT 16.605 60.945 16.815 63.545 ;
            RECT 11.685 64.43 11.895 64.86 ;
            RECT 12.505 64.43 12.715 64.86 ;
            RECT 13.325 64.43 13.535 64.86 ;
            RECT 13.325 64.43 13.535 65.625 ;
            RECT 14.145 63.82 14.355 64.25 ;
            RECT 17.425 63.11 17.635 63.54 ;
            RECT 18.245 63.11 18.455 63.54 ;
            RECT 18.245 60.945 18.455 63.54 ;
            RECT 17.425 64.53 17.635 64.96 ;
            RECT 18.245 64.53 18.455 64.96 ;
            RECT 18.245 64.53 18.455 65.625 ;
            RECT 17.835 63.82 18.045 64.25 ;
            RECT 19.065 63.21 19.275 63.64 ;
            RECT 19.885 63.21 20.095 63.64 ;
            RECT 19.885 60.945 20.095 63.64 ;
            RECT 19.065 64.53 19.275 64.96 ;
            RECT 19.885 64.53 20.095 64.96 ;
            RECT 19.885 64.53 20.095 65.625 ;
            RECT 19.475 63.82 19.685 64.25 ;
            RECT 20.705 63.21 20.915 63.64 ;
            RECT 21.525 63.21 21.735 63.64 ;
            RECT 21.525 60.945 21.735 63.64 ;
            RECT 20.705 64.53 20.915 64.96 ;
            RECT 21.525 64.53 21.735 64.96 ;
            RECT 21.525 64.53 21.735 65.625 ;
            RECT 21.115 63.82 21.325 64.25 ;
            RECT 21.18 60.395 21.48 61.245 ;
            RECT 0.03 0.03 61.13 0.33 ;
            RECT 0.03 66.205 61.13 66.505 ;
            RECT 0.03 0.33 0.33 66.205 ;
            RECT 60.83 0.33 61.13 66.205 ;
            RECT 0.03 60.945 0.91 61.245 ;
            RECT 21.85 60.945 61.13 61.245 ;
        LAYER Metal2 ;
            RECT 1.44 62.525 1.64 64.18 ;
            RECT 3.49 62.525 3.69 64.89 ;
            RECT 9.64 62.525 9.84 64.18 ;
            RECT 1.85 62.43 2.05 63.225 ;
            RECT 3.9 62.935 4.1 64.18 ;
            RECT 5.13 62.89 5.33 63.615 ;
            RECT 6.77 62.935 6.97 64.89 ;
            RECT 5.54 63.345 5.74 64.18 ;
            RECT 7.59 63.28 7.79 64.89 ;
            RECT 6.36 63.605 6.56 64.33 ;
            RECT 8 62.935 8.2 64.18 ;
            RECT 9.23 62.43 9.43 63.225 ;
            RECT 14.15 62.935 14.35 64.18 ;
            RECT 11.69 62.525 11.89 64.79 ;
            RECT 17.84 62.525 18.04 64.18 ;
            RECT 17.43 62.935 17.63 64.89 ;
            RECT 19.48 62.935 19.68 64.18 ;
            RECT 19.07 62.525 19.27 64.89 ;
            RECT 21.12 62.525 21.32 64.18 ;
            RECT 20.71 62.935 20.91 64.89 ;
            RECT 21.14 60.355 21.52 60.735 ;
        LAYER Metal3 ;
            RECT 1.395 62.57 9.885 62.77 ;
            RECT 5.495 63.39 7.835 63.59 ;
            RECT 9.185 62.98 14.395 63.18 ;
            RECT 11.645 62.57 18.085 62.77 ;
            RECT 17.385 62.98 19.725 63.18 ;
            RECT 19.025 62.57 21.365 62.77 ;
            RECT 21.14 60.355 21.52 60.735 ;
        LAYER Metal4 ;
            RECT 2.32 21.195 45.86 21.485 ;
            RECT 2.32 21.195 2.61 60.49 ;
            RECT 11.07 62.89 11.45 63.27 ;
            RECT 1.975 62.89 2.355 63.27 ;
            RECT 2.32 59.99 2.61 63.27 ;
            RECT 1.975 62.89 2.61 63.27 ;
            RECT 21.14 60.355 21.52 60.735 ;
        LAYER Metal5 ;
            RECT 0.99 0.99 60.17 2.32 ;
            RECT 0.99 2.32 60.17 7.92 ;
            RECT 0.99 53.24 60.17 60.17 ;
            RECT 0.99 7.92 7.92 53.24 ;
            RECT 53.24 7.92 60.17 53.24 ;
            RECT 8.16 8.16 14.36 14.36 ;
            RECT 8.16 14.36 14.36 14.6 ;
            RECT 8.16 14.6 14.36 20.8 ;
            RECT 8.16 20.8 14.36 21.04 ;
            RECT 8.16 21.04 14.36 27.24 ;
            RECT 8.16 27.24 14.36 27.48 ;
            RECT 8.16 27.48 14.36 33.68 ;
            RECT 8.16 33.68 14.36 33.92 ;
            RECT 8.16 33.92 14.36 40.12 ;
            RECT 8.16 40.12 14.36 40.36 ;
            RECT 8.16 40.36 14.36 46.56 ;
            RECT 8.16 46.56 14.36 46.8 ;
            RECT 8.16 46.8 14.36 53 ;
            RECT 14.6 8.16 20.8 14.36 ;
            RECT 14.6 14.36 20.8 14.6 ;
            RECT 14.6 7.92 20.8 8.16 ;
            RECT 14.6 14.6 20.8 20.8 ;
            RECT 14.6 20.8 20.8 21.04 ;
            RECT 14.6 21.04 20.8 27.24 ;
            RECT 14.6 27.24 20.8 27.48 ;
            RECT 14.6 27.48 20.8 33.68 ;
            RECT 14.6 33.68 20.8 33.92 ;
            RECT 14.6 33.92 20.8 40.12 ;
            RECT 14.6 40.12 20.8 40.36 ;
            RECT 14.6 40.36 20.8 46.56 ;
            RECT 14.6 46.56 20.8 46.8 ;
            RECT 14.6 46.8 20.8 53 ;
            RECT 14.6 53 20.8 53.24 ;
            RECT 21.04 8.16 27.24 14.36 ;
            RECT 21.04 14.36 27.24 14.6 ;
            RECT 21.04 7.92 27.24 8.16 ;
            RECT 21.04 14.6 27.24 20.8 ;
            RECT 21.04 20.8 27.24 21.04 ;
            RECT 21.04 21.04 27.24 27.24 ;
            RECT 21.04 27.24 27.24 27.48 ;
            RECT 21.04 27.48 27.24 33.68 ;
            RECT 21.04 33.68 27.24 33.92 ;
            RECT 21.04 33.92 27.24 40.12 ;
            RECT 21.04 40.12 27.24 40.36 ;
            RECT 21.04 40.36 27.24 46.56 ;
            RECT 21.04 46.56 27.24 46.8 ;
            RECT 21.04 46.8 27.24 53 ;
            RECT 21.04 53 27.24 53.24 ;
            RECT 27.48 8.16 33.68 14.36 ;
            RECT 27.48 14.36 33.68 14.6 ;
            RECT 27.48 7.92 33.68 8.16 ;
            RECT 27.48 14.6 33.68 20.8 ;
            RECT 27.48 21.04 33.68 27.24 ;
            RECT 27.48 27.24 33.68 27.48 ;
            RECT 27.48 27.48 33.68 33.68 ;
            RECT 27.48 33.68 33.68 33.92 ;
            RECT 27.48 33.92 33.68 40.12 ;
            RECT 27.48 40.36 33.68 46.56 ;
            RECT 27.48 46.56 33.68 46.8 ;
            RECT 27.48 46.8 33.68 53 ;
            RECT 27.48 53 33.68 53.24 ;
            RECT 33.92 8.16 40.12 14.36 ;
            RECT 33.92 14.36 40.12 14.6 ;
            RECT 33.92 14.6 40.12 20.8 ;
            RECT 33.92 20.8 40.12 21.04 ;
            RECT 33.92 21.04 40.12 27.24 ;
            RECT 33.92 27.24 40.12 27.48 ;
            RECT 33.92 27.48 40.12 33.68 ;
            RECT 33.92 33.68 40.12 33.92 ;
            RECT 33.92 33.92 40.12 40.12 ;
            RECT 33.92 40.12 40.12 40.36 ;
            RECT 33.92 40.36 40.12 46.56 ;
            RECT 33.92 46.56 40.12 46.8 ;
            RECT 33.92 46.8 40.12 53 ;
            RECT 40.36 8.16 46.56 14.36 ;
            RECT 40.36 14.36 46.56 14.6 ;
            RECT 40.36 14.6 46.56 20.8 ;
            RECT 40.36 20.8 46.56 21.04 ;
            RECT 40.36 21.04 46.56 27.24 ;
            RECT 40.36 27.24 46.56 27.48 ;
            RECT 40.36 27.48 46.56 33.68 ;
            RECT 40.36 33.68 46.56 33.92 ;
            RECT 40.36 33.92 46.56 40.12 ;
            RECT 40.36 40.12 46.56 40.36 ;
            RECT 40.36 40.36 46.56 46.56 ;
            RECT 40.36 46.56 46.56 46.8 ;
            RECT 40.36 46.8 46.56 53 ;
            RECT 46.8 8.16 53 14.36 ;
            RECT 46.8 14.36 53 14.6 ;
            RECT 46.8 7.92 53 8.16 ;
            RECT 46.8 14.6 53 20.8 ;
            RECT 46.8 20.8 53 21.04 ;
            RECT 46.8 21.04 53 27.24 ;
            RECT 46.8 27.24 53 27.48 ;
            RECT 46.8 27.48 53 33.68 ;
            RECT 46.8 33.68 53 33.92 ;
            RECT 46.8 33.92 53 40.12 ;
            RECT 46.8 40.12 53 40.36 ;
            RECT 46.8 40.36 53 46.56 ;
            RECT 46.8 46.56 53 46.8 ;
            RECT 46.8 46.8 53 53 ;
            RECT 46.8 53 53 53.24 ;
            RECT 10.95 62.77 11.57 63.39 ;
            RECT 21.02 60.235 21.64 60.855 ;
            RECT 21.02 60.17 21.64 60.855 ;
        LAYER TopMetal1 ;
            RECT 10.31 10.31 12.21 12.21 ;
            RECT 10.31 16.75 12.21 18.65 ;
            RECT 10.31 23.19 12.21 25.09 ;
            RECT 10.31 29.63 12.21 31.53 ;
            RECT 10.31 36.07 12.21 37.97 ;
            RECT 10.31 42.51 12.21 44.41 ;
            RECT 10.31 48.95 12.21 50.85 ;
            RECT 16.75 10.31 18.65 12.21 ;
            RECT 16.75 16.75 18.65 18.65 ;
            RECT 16.75 23.19 18.65 25.09 ;
            RECT 16.75 29.63 18.65 31.53 ;
            RECT 16.75 36.07 18.65 37.97 ;
            RECT 16.75 42.51 18.65 44.41 ;
            RECT 16.75 48.95 18.65 50.85 ;
            RECT 23.19 10.31 25.09 12.21 ;
            RECT 23.19 16.75 25.09 18.65 ;
            RECT 23.19 23.19 25.09 25.09 ;
            RECT 23.19 29.63 25.09 31.53 ;
            RECT 23.19 36.07 25.09 37.97 ;
            RECT 23.19 42.51 25.09 44.41 ;
            RECT 23.19 48.95 25.09 50.85 ;
            RECT 29.63 10.31 31.53 12.21 ;
            RECT 29.63 16.75 31.53 18.65 ;
            RECT 29.63 23.19 31.53 25.09 ;
            RECT 29.63 29.63 31.53 31.53 ;
            RECT 29.63 36.07 31.53 37.97 ;
            RECT 29.63 42.51 31.53 44.41 ;
            RECT 29.63 48.95 31.53 50.85 ;
            RECT 36.07 10.31 37.97 12.21 ;
            RECT 36.07 16.75 37.97 18.65 ;
            RECT 36.07 23.19 37.97 25.09 ;
            RECT 36.07 29.63 37.97 31.53 ;
            RECT 36.07 36.07 37.97 37.97 ;
            RECT 36.07 42.51 37.97 44.41 ;
            RECT 36.07 48.95 37.97 50.85 ;
            RECT 42.51 10.31 44.41 12.21 ;
            RECT 42.51 16.75 44.41 18.65 ;
            RECT 42.51 23.19 44.41 25.09 ;
            RECT 42.51 29.63 44.41 31.53 ;
            RECT 42.51 36.07 44.41 37.97 ;
            RECT 42.51 42.51 44.41 44.41 ;
            RECT 42.51 48.95 44.41 50.85 ;
            RECT 48.95 10.31 50.85 12.21 ;
            RECT 48.95 16.75 50.85 18.65 ;
            RECT 48.95 23.19 50.85 25.09 ;
            RECT 48.95 29.63 50.85 31.53 ;
            RECT 48.95 36.07 50.85 37.97 ;
            RECT 48.95 42.51 50.85 44.41 ;
            RECT 48.95 48.95 50.85 50.85 ;
            RECT 10.44 12.21 12.08 16.75 ;
            RECT 10.44 18.65 12.08 23.19 ;
            RECT 10.44 25.09 12.08 29.63 ;
            RECT 12.21 29.76 16.75 31.4 ;
            RECT 10.44 31.53 12.08 36.07 ;
            RECT 10.44 37.97 12.08 42.51 ;
            RECT 10.44 44.41 12.08 48.95 ;
            RECT 16.88 12.21 18.52 16.75 ;
            RECT 16.88 18.65 18.52 23.19 ;
            RECT 16.88 25.09 18.52 29.63 ;
            RECT 18.65 29.76 23.19 31.4 ;
            RECT 16.88 31.53 18.52 36.07 ;
            RECT 16.88 37.97 18.52 42.51 ;
            RECT 16.88 44.41 18.52 48.95 ;
            RECT 23.32 12.21 24.96 16.75 ;
            RECT 23.32 18.65 24.96 23.19 ;
            RECT 23.32 25.09 24.96 29.63 ;
            RECT 25.09 29.76 29.63 31.4 ;
            RECT 23.32 31.53 24.96 36.07 ;
            RECT 23.32 37.97 24.96 42.51 ;
            RECT 23.32 44.41 24.96 48.95 ;
            RECT 29.76 12.21 31.4 16.75 ;
            RECT 29.76 18.65 31.4 23.19 ;
            RECT 29.76 25.09 31.4 29.63 ;
            RECT 31.53 29.76 36.07 31.4 ;
            RECT 29.76 31.53 31.4 36.07 ;
            RECT 29.76 37.97 31.4 42.51 ;
            RECT 29.76 44.41 31.4 48.95 ;
            RECT 36.2 12.21 37.84 16.75 ;
            RECT 36.2 18.65 37.84 23.19 ;
            RECT 36.2 25.09 37.84 29.63 ;
            RECT 37.97 29.76 42.51 31.4 ;
            RECT 36.2 31.53 37.84 36.07 ;
            RECT 36.2 37.97 37.84 42.51 ;
            RECT 36.2 44.41 37.84 48.95 ;
            RECT 42.64 12.21 44.28 16.75 ;
            RECT 42.64 18.65 44.28 23.19 ;
            RECT 42.64 25.09 44.28 29.63 ;
            RECT 44.41 29.76 48.95 31.4 ;
            RECT 42.64 31.53 44.28 36.07 ;
            RECT 42.64 37.97 44.28 42.51 ;
            RECT 42.64 44.41 44.28 48.95 ;
            RECT 49.08 12.21 50.72 16.75 ;
            RECT 49.08 18.65 50.72 23.19 ;
            RECT 49.08 25.09 50.72 29.63 ;
            RECT 49.08 31.53 50.72 36.07 ;
            RECT 49.08 37.97 50.72 42.51 ;
            RECT 49.08 44.41 50.72 48.95 ;
            RECT 0.67 0.67 60.49 5.77 ;
            RECT 0.67 55.39 60.49 60.49 ;
            RECT 0.67 5.77 5.77 55.39 ;
            RECT 55.39 5.77 60.49 55.39 ;
            RECT 10.31 62.13 12.21 64.03 ;
        LAYER TopMetal2 ;
            RECT 10.26 48.95 12.26 58.49 ;
            RECT 10.26 58.49 12.26 60.49 ;
            RECT 10.26 58.49 12.26 64.08 ;
            RECT 10.26 62.08 12.26 64.08 ;
            RECT 10.26 62.08 12.26 64.08 ;
    END
END sensor_rise
END LIBRARY

