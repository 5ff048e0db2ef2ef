# sensor_fall.lef: written by pitchbank from the cell drawing
VERSION 5.8 ;
MACRO sensor_fall
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 21.12 BY 5.29 ;
    PIN DsChSL
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 3.445 2.235 11.935 2.435 ;
        END
    END DsChSL
    PIN DsChSLSet
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 14.515 1.825 19.725 2.025 ;
        END
    END DsChSLSet
    PIN DsChSen
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 16.975 2.645 18.905 2.845 ;
        END
    END DsChSen
    PIN DsChFin
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 8.365 1.825 13.165 2.025 ;
        END
    END DsChFin
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal1 ;
                RECT 0.91 4.08 20.21 4.38 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.91 0.7 20.21 1 ;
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
            RECT 2.665 3.185 2.875 4.38 ;
            RECT 3.485 2.575 3.695 3.005 ;
            RECT 6.765 1.865 6.975 2.295 ;
            RECT 7.585 1.865 7.795 2.295 ;
            RECT 7.585 0.7 7.795 2.295 ;
            RECT 6.765 3.285 6.975 3.715 ;
            RECT 7.585 3.285 7.795 3.715 ;
            RECT 7.585 3.285 7.795 4.38 ;
            RECT 7.175 2.575 7.385 3.005 ;
            RECT 8.405 1.965 8.615 2.395 ;
            RECT 9.225 1.965 9.435 2.395 ;
            RECT 9.225 0.7 9.435 2.395 ;
            RECT 8.405 3.285 8.615 3.715 ;
            RECT 9.225 3.285 9.435 3.715 ;
            RECT 9.225 3.285 9.435 4.38 ;
            RECT 8.815 2.575 9.025 3.005 ;
            RECT 11.685 1.965 11.895 2.395 ;
            RECT 12.505 1.965 12.715 2.395 ;
            RECT 13.325 1.965 13.535 2.395 ;
            RECT 13.325 0.7 13.535 2.395 ;
            RECT 10.045 3.185 10.255 3.615 ;
            RECT 10.045 3.185 10.255 4.38 ;
            RECT 11.685 3.185 11.895 3.615 ;
            RECT 10.865 2.575 11.075 3.005 ;
            RECT 12.095 2.575 12.305 3.005 ;
            RECT 12.915 2.575 13.125 3.005 ;
            RECT 14.145 1.965 14.355 2.395 ;
            RECT 14.965 1.965 15.175 2.395 ;
            RECT 15.785 1.965 15.995 2.395 ;
            RECT 15.785 0.7 15.995 2.395 ;
            RECT 14.145 3.285 14.355 3.715 ;
            RECT 14.965 3.285 15.175 3.715 ;
            RECT 14.965 3.285 15.175 4.38 ;
            RECT 15.785 3.285 15.995 3.715 ;
            RECT 14.555 2.575 14.765 3.005 ;
            RECT 15.375 2.575 15.585 3.005 ;
            RECT 16.605 1.965 16.815 2.395 ;
            RECT 17.425 1.965 17.635 2.395 ;
            RECT 17.425 0.7 17.635 2.395 ;
            RECT 16.605 3.285 16.815 3.715 ;
            RECT 17.425 3.285 17.635 3.715 ;
            RECT 17.425 3.285 17.635 4.38 ;
            RECT 17.015 2.575 17.225 3.005 ;
            RECT 18.245 1.965 18.455 2.395 ;
            RECT 19.065 1.965 19.275 2.395 ;
            RECT 19.065 0.7 19.275 2.395 ;
            RECT 19.885 1.965 20.095 2.395 ;
            RECT 18.245 3.285 18.455 3.715 ;
            RECT 18.245 3.285 18.455 4.38 ;
            RECT 19.065 3.285 19.275 3.715 ;
            RECT 19.885 3.285 20.095 3.715 ;
            RECT 18.655 2.575 18.865 3.005 ;
            RECT 19.475 2.575 19.685 3.005 ;
            RECT 0.03 0.03 21.09 0.33 ;
            RECT 0.03 4.96 21.09 5.26 ;
            RECT 0.03 0.33 0.33 4.96 ;
            RECT 20.79 0.33 21.09 4.96 ;
            RECT 0.03 0.7 0.91 1 ;
            RECT 20.21 0.7 21.09 1 ;
        LAYER Metal2 ;
            RECT 1.03 1.685 1.23 3.545 ;
            RECT 7.18 1.78 7.38 2.935 ;
            RECT 3.49 2.19 3.69 2.935 ;
            RECT 11.69 2.035 11.89 3.545 ;
            RECT 6.77 1.935 6.97 3.645 ;
            RECT 8.82 2.405 9.02 3.13 ;
            RECT 8.41 1.78 8.61 3.645 ;
            RECT 12.92 1.78 13.12 2.935 ;
            RECT 10.87 2.405 11.07 3.13 ;
            RECT 14.15 2.035 14.35 3.645 ;
            RECT 15.79 2.6 15.99 3.645 ;
            RECT 12.1 2.61 12.3 3.335 ;
            RECT 18.25 2.035 18.45 3.3 ;
            RECT 19.89 2.035 20.09 3.645 ;
            RECT 14.56 1.78 14.76 2.935 ;
            RECT 19.48 1.78 19.68 2.935 ;
            RECT 15.38 2.19 15.58 2.935 ;
            RECT 16.61 2.035 16.81 3.645 ;
            RECT 17.02 2.405 17.22 3.13 ;
            RECT 18.66 2.405 18.86 3.13 ;
        LAYER Metal3 ;
            RECT 0.985 1.825 7.425 2.025 ;
            RECT 6.725 2.645 9.065 2.845 ;
            RECT 10.825 2.645 16.035 2.845 ;
            RECT 12.055 3.055 20.135 3.255 ;
            RECT 15.335 2.235 16.855 2.435 ;
    END
END sensor_fall
END LIBRARY

