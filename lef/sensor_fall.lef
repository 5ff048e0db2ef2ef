# sensor_fall.lef: written by pitchbank from the cell drawing
VERSION 5.8 ;
MACRO sensor_fall
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 20.3 BY 5.79 ;
    PIN DsChSL
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 3.445 2.485 11.115 2.685 ;
        END
    END DsChSL
    PIN DsChSLSet
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 13.695 2.075 18.905 2.275 ;
        END
    END DsChSLSet
    PIN DsChSen
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 16.155 2.895 18.085 3.095 ;
        END
    END DsChSen
    PIN DsChFin
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 8.365 2.075 12.345 2.275 ;
        END
    END DsChFin
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal1 ;
                RECT 0.91 4.58 19.39 4.88 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.91 0.7 19.39 1 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 1.025 1.36 1.235 2.3 ;
            RECT 5.945 1.36 6.155 2.3 ;
            RECT 5.945 0.7 6.155 2.3 ;
            RECT 1.025 3.185 1.235 3.615 ;
            RECT 1.845 3.185 2.055 3.615 ;
            RECT 2.665 3.185 2.875 3.615 ;
            RECT 2.665 3.185 2.875 4.88 ;
            RECT 3.485 2.575 3.695 3.005 ;
            RECT 6.765 1.865 6.975 2.295 ;
            RECT 7.585 1.865 7.795 2.295 ;
            RECT 7.585 0.7 7.795 2.295 ;
            RECT 6.765 3.285 6.975 3.715 ;
            RECT 7.585 3.285 7.795 3.715 ;
            RECT 7.585 3.285 7.795 4.88 ;
            RECT 7.175 2.575 7.385 3.005 ;
            RECT 8.405 1.965 8.615 2.395 ;
            RECT 9.225 1.965 9.435 2.395 ;
            RECT 9.225 0.7 9.435 2.395 ;
            RECT 8.405 3.285 8.615 3.715 ;
            RECT 9.225 3.285 9.435 3.715 ;
            RECT 9.225 3.285 9.435 4.88 ;
            RECT 8.815 2.575 9.025 3.005 ;
            RECT 10.865 1.965 11.075 2.395 ;
            RECT 11.685 1.965 11.895 2.395 ;
            RECT 12.505 1.965 12.715 2.395 ;
            RECT 12.505 0.7 12.715 2.395 ;
            RECT 10.045 3.28 10.255 4.22 ;
            RECT 10.045 3.28 10.255 4.88 ;
            RECT 10.865 3.28 11.075 4.22 ;
            RECT 10.455 2.575 10.665 3.005 ;
            RECT 11.275 2.575 11.485 3.005 ;
            RECT 12.095 2.575 12.305 3.005 ;
            RECT 13.325 1.965 13.535 2.395 ;
            RECT 14.145 1.965 14.355 2.395 ;
            RECT 14.965 1.965 15.175 2.395 ;
            RECT 14.965 0.7 15.175 2.395 ;
            RECT 13.325 3.285 13.535 3.715 ;
            RECT 14.145 3.285 14.355 3.715 ;
            RECT 14.145 3.285 14.355 4.88 ;
            RECT 14.965 3.285 15.175 3.715 ;
            RECT 13.735 2.575 13.945 3.005 ;
            RECT 14.555 2.575 14.765 3.005 ;
            RECT 15.785 1.965 15.995 2.395 ;
            RECT 16.605 1.965 16.815 2.395 ;
            RECT 16.605 0.7 16.815 2.395 ;
            RECT 15.785 3.285 15.995 3.715 ;
            RECT 16.605 3.285 16.815 3.715 ;
            RECT 16.605 3.285 16.815 4.88 ;
            RECT 16.195 2.575 16.405 3.005 ;
            RECT 17.425 1.965 17.635 2.395 ;
            RECT 18.245 1.965 18.455 2.395 ;
            RECT 18.245 0.7 18.455 2.395 ;
            RECT 19.065 1.965 19.275 2.395 ;
            RECT 17.425 3.285 17.635 3.715 ;
            RECT 17.425 3.285 17.635 4.88 ;
            RECT 18.245 3.285 18.455 3.715 ;
            RECT 19.065 3.285 19.275 3.715 ;
            RECT 17.835 2.575 18.045 3.005 ;
            RECT 18.655 2.575 18.865 3.005 ;
            RECT 0.03 0.03 20.27 0.33 ;
            RECT 0.03 5.46 20.27 5.76 ;
            RECT 0.03 0.33 0.33 5.46 ;
            RECT 19.97 0.33 20.27 5.46 ;
            RECT 0.03 0.7 0.91 1 ;
            RECT 19.39 0.7 20.27 1 ;
        LAYER Metal2 ;
            RECT 1.03 1.685 1.23 3.545 ;
            RECT 7.18 2.03 7.38 2.935 ;
            RECT 3.49 2.325 3.69 3.05 ;
            RECT 10.87 2.035 11.07 3.895 ;
            RECT 6.77 1.935 6.97 3.645 ;
            RECT 8.82 2.53 9.02 3.255 ;
            RECT 8.41 2.03 8.61 3.645 ;
            RECT 12.1 2.03 12.3 2.935 ;
            RECT 10.46 2.53 10.66 3.255 ;
            RECT 13.33 2.035 13.53 3.645 ;
            RECT 14.97 2.85 15.17 3.645 ;
            RECT 11.28 2.645 11.48 3.55 ;
            RECT 17.43 2.035 17.63 3.55 ;
            RECT 19.07 2.035 19.27 3.645 ;
            RECT 13.74 2.03 13.94 2.935 ;
            RECT 18.66 2.03 18.86 2.935 ;
            RECT 14.56 2.325 14.76 3.05 ;
            RECT 15.79 2.035 15.99 3.645 ;
            RECT 16.2 2.53 16.4 3.255 ;
            RECT 17.84 2.53 18.04 3.255 ;
        LAYER Metal3 ;
            RECT 0.985 2.075 7.425 2.275 ;
            RECT 6.725 2.895 9.065 3.095 ;
            RECT 10.415 2.895 15.215 3.095 ;
            RECT 11.235 3.305 19.315 3.505 ;
            RECT 14.515 2.485 16.035 2.685 ;
    END
END sensor_fall
END LIBRARY

