# switches.lef: written by pitchbank from the cell drawing
VERSION 5.8 ;
MACRO switches
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 99.05 BY 11.185 ;
    PIN VSRC
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal4 ;
                RECT 0.67 0 3.67 3 ;
        END
    END VSRC
    PIN VOUT
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 39.84 0 42.84 3 ;
        END
    END VOUT
    PIN VBANK
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 3.91 8.185 26.565 11.185 ;
        END
    END VBANK
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal4 ;
                RECT 97.14 0 97.52 0.38 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.03 0 99.02 0.33 ;
        END
    END VSS
    PIN ChSwOn
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 14.09 0 14.47 0.38 ;
        END
    END ChSwOn
    PIN DsChSwOn
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 17.37 0 17.75 0.38 ;
        END
    END DsChSwOn
    PIN SW1
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 58.78 0 59.16 0.38 ;
        END
    END SW1
    PIN SW2
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 73.95 0 74.33 0.38 ;
        END
    END SW2
    PIN DsChSen
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 93.22 0 93.6 0.38 ;
        END
    END DsChSen
    PIN ChSenEn
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 89.94 0 90.32 0.38 ;
        END
    END ChSenEn
    PIN CapB1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 67.105 8.185 70.105 11.185 ;
        END
    END CapB1
    PIN CapB2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 82.275 8.185 85.275 11.185 ;
        END
    END CapB2
    PIN ChSL
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 91.99 0 92.37 0.38 ;
        END
    END ChSL
    PIN DsChSL
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 97.73 0 98.11 0.38 ;
        END
    END DsChSL
    OBS
        LAYER Metal1 ;
            RECT 10.485 2.965 10.695 3.395 ;
            RECT 11.305 2.965 11.515 3.395 ;
            RECT 11.305 0.7 11.515 3.395 ;
            RECT 12.125 2.965 12.335 3.395 ;
            RECT 10.485 4.68 10.695 5.11 ;
            RECT 10.485 4.68 10.695 10.275 ;
            RECT 11.305 4.68 11.515 5.11 ;
            RECT 12.125 4.68 12.335 5.11 ;
            RECT 10.895 3.815 11.105 4.245 ;
            RECT 11.715 3.815 11.925 4.245 ;
            RECT 12.945 2.965 13.155 3.395 ;
            RECT 13.765 2.965 13.975 3.395 ;
            RECT 13.765 0.7 13.975 3.395 ;
            RECT 12.945 4.68 13.155 5.11 ;
            RECT 13.765 4.68 13.975 5.11 ;
            RECT 13.765 4.68 13.975 10.275 ;
            RECT 13.355 3.815 13.565 4.245 ;
            RECT 14.585 2.965 14.795 3.395 ;
            RECT 15.405 2.965 15.615 3.395 ;
            RECT 15.405 0.7 15.615 3.395 ;
            RECT 16.225 2.965 16.435 3.395 ;
            RECT 14.585 4.68 14.795 5.11 ;
            RECT 14.585 4.68 14.795 10.275 ;
            RECT 15.405 4.68 15.615 5.11 ;
            RECT 16.225 4.68 16.435 5.11 ;
            RECT 14.995 3.815 15.205 4.245 ;
            RECT 15.815 3.815 16.025 4.245 ;
            RECT 17.045 2.965 17.255 3.395 ;
            RECT 17.865 2.965 18.075 3.395 ;
            RECT 18.685 2.965 18.895 3.395 ;
            RECT 18.685 0.7 18.895 3.395 ;
            RECT 17.045 4.68 17.255 5.11 ;
            RECT 17.865 4.68 18.075 5.11 ;
            RECT 17.865 4.68 18.075 10.275 ;
            RECT 18.685 4.68 18.895 5.11 ;
            RECT 17.455 3.815 17.665 4.245 ;
            RECT 18.275 3.815 18.485 4.245 ;
            RECT 19.505 2.865 19.715 3.295 ;
            RECT 20.325 2.865 20.535 3.295 ;
            RECT 20.325 0.7 20.535 3.295 ;
            RECT 19.505 4.675 19.715 5.615 ;
            RECT 20.325 4.675 20.535 5.615 ;
            RECT 20.325 4.675 20.535 10.275 ;
            RECT 19.915 3.815 20.125 4.245 ;
            RECT 21.145 2.36 21.355 3.3 ;
            RECT 21.145 0.7 21.355 3.3 ;
            RECT 21.965 2.36 22.175 3.3 ;
            RECT 22.785 2.36 22.995 3.3 ;
            RECT 22.785 0.7 22.995 3.3 ;
            RECT 21.145 4.665 21.355 6.625 ;
            RECT 21.145 4.665 21.355 10.275 ;
            RECT 21.965 4.665 22.175 6.625 ;
            RECT 22.785 4.665 22.995 6.625 ;
            RECT 22.785 4.665 22.995 10.275 ;
            RECT 21.555 3.815 21.765 4.245 ;
            RECT 23.605 1.35 23.815 3.31 ;
            RECT 24.425 1.35 24.635 3.31 ;
            RECT 25.245 1.35 25.455 3.31 ;
            RECT 26.065 1.35 26.275 3.31 ;
            RECT 26.885 1.35 27.095 3.31 ;
            RECT 27.705 1.35 27.915 3.31 ;
            RECT 28.525 1.35 28.735 3.31 ;
            RECT 24.835 4.805 25.045 9.485 ;
            RECT 25.655 4.805 25.865 9.485 ;
            RECT 26.475 4.805 26.685 9.485 ;
            RECT 27.295 4.805 27.505 9.485 ;
            RECT 28.115 4.805 28.325 9.485 ;
            RECT 28.935 4.805 29.145 9.485 ;
            RECT 29.755 4.805 29.965 9.485 ;
            RECT 30.575 4.805 30.785 9.485 ;
            RECT 31.395 4.805 31.605 9.485 ;
            RECT 32.215 4.805 32.425 9.485 ;
            RECT 33.035 4.805 33.245 9.485 ;
            RECT 33.855 4.805 34.065 9.485 ;
            RECT 34.675 4.805 34.885 9.485 ;
            RECT 35.495 4.805 35.705 9.485 ;
            RECT 36.315 4.805 36.525 9.485 ;
            RECT 37.135 4.805 37.345 9.485 ;
            RECT 37.955 4.805 38.165 9.485 ;
            RECT 38.775 4.805 38.985 9.485 ;
            RECT 39.595 4.805 39.805 9.485 ;
            RECT 40.415 4.805 40.625 9.485 ;
            RECT 41.235 4.805 41.445 9.485 ;
            RECT 42.055 4.805 42.265 9.485 ;
            RECT 42.875 4.805 43.085 9.485 ;
            RECT 43.695 4.805 43.905 9.485 ;
            RECT 44.515 4.805 44.725 9.485 ;
            RECT 45.335 4.805 45.545 9.485 ;
            RECT 46.155 4.805 46.365 9.485 ;
            RECT 46.975 4.805 47.185 9.485 ;
            RECT 47.795 4.805 48.005 9.485 ;
            RECT 48.615 4.805 48.825 9.485 ;
            RECT 49.435 4.805 49.645 9.485 ;
            RECT 50.255 4.805 50.465 9.485 ;
            RECT 51.075 4.805 51.285 9.485 ;
            RECT 51.895 4.805 52.105 9.485 ;
            RECT 52.715 4.805 52.925 9.485 ;
            RECT 53.535 4.805 53.745 9.485 ;
            RECT 54.355 4.805 54.565 9.485 ;
            RECT 55.175 4.805 55.385 9.485 ;
            RECT 55.995 4.805 56.205 9.485 ;
            RECT 56.815 4.805 57.025 9.485 ;
            RECT 57.635 4.805 57.845 9.485 ;
            RECT 24.015 3.575 24.225 4.005 ;
            RECT 29.345 4.055 29.555 4.485 ;
            RECT 58.455 2.965 58.665 3.395 ;
            RECT 59.275 2.965 59.485 3.395 ;
            RECT 59.275 0.7 59.485 3.395 ;
            RECT 58.455 4.68 58.665 5.11 ;
            RECT 59.275 4.68 59.485 5.11 ;
            RECT 59.275 4.68 59.485 10.275 ;
            RECT 58.865 3.815 59.075 4.245 ;
            RECT 60.095 2.865 60.305 3.295 ;
            RECT 60.915 2.865 61.125 3.295 ;
            RECT 60.915 0.7 61.125 3.295 ;
            RECT 60.095 4.675 60.305 5.615 ;
            RECT 60.915 4.675 61.125 5.615 ;
            RECT 60.915 4.675 61.125 10.275 ;
            RECT 60.505 3.815 60.715 4.245 ;
            RECT 61.735 2.36 61.945 3.3 ;
            RECT 62.555 2.36 62.765 3.3 ;
            RECT 62.555 0.7 62.765 3.3 ;
            RECT 61.735 4.665 61.945 6.625 ;
            RECT 62.555 4.665 62.765 6.625 ;
            RECT 62.555 4.665 62.765 10.275 ;
            RECT 62.145 3.815 62.355 4.245 ;
            RECT 64.605 1.35 64.815 3.31 ;
            RECT 65.425 1.35 65.635 3.31 ;
            RECT 66.245 1.35 66.455 3.31 ;
            RECT 67.065 1.35 67.275 3.31 ;
            RECT 67.885 1.35 68.095 3.31 ;
            RECT 68.705 1.35 68.915 3.31 ;
            RECT 69.525 1.35 69.735 3.31 ;
            RECT 70.345 1.35 70.555 3.31 ;
            RECT 71.165 1.35 71.375 3.31 ;
            RECT 71.985 1.35 72.195 3.31 ;
            RECT 72.805 1.35 73.015 3.31 ;
            RECT 63.375 4.805 63.585 9.485 ;
            RECT 64.195 4.805 64.405 9.485 ;
            RECT 65.015 4.805 65.225 9.485 ;
            RECT 65.835 4.805 66.045 9.485 ;
            RECT 66.655 4.805 66.865 9.485 ;
            RECT 67.475 4.805 67.685 9.485 ;
            RECT 68.295 4.805 68.505 9.485 ;
            RECT 69.115 4.805 69.325 9.485 ;
            RECT 69.935 4.805 70.145 9.485 ;
            RECT 70.755 3.575 70.965 4.005 ;
            RECT 63.785 4.055 63.995 4.485 ;
            RECT 73.625 2.965 73.835 3.395 ;
            RECT 74.445 2.965 74.655 3.395 ;
            RECT 74.445 0.7 74.655 3.395 ;
            RECT 73.625 4.68 73.835 5.11 ;
            RECT 74.445 4.68 74.655 5.11 ;
            RECT 74.445 4.68 74.655 10.275 ;
            RECT 74.035 3.815 74.245 4.245 ;
            RECT 75.265 2.865 75.475 3.295 ;
            RECT 76.085 2.865 76.295 3.295 ;
            RECT 76.085 0.7 76.295 3.295 ;
            RECT 75.265 4.675 75.475 5.615 ;
            RECT 76.085 4.675 76.295 5.615 ;
            RECT 76.085 4.675 76.295 10.275 ;
            RECT 75.675 3.815 75.885 4.245 ;
            RECT 76.905 2.36 77.115 3.3 ;
            RECT 77.725 2.36 77.935 3.3 ;
            RECT 77.725 0.7 77.935 3.3 ;
            RECT 76.905 4.665 77.115 6.625 ;
            RECT 77.725 4.665 77.935 6.625 ;
            RECT 77.725 4.665 77.935 10.275 ;
            RECT 77.315 3.815 77.525 4.245 ;
            RECT 79.775 1.35 79.985 3.31 ;
            RECT 80.595 1.35 80.805 3.31 ;
            RECT 81.415 1.35 81.625 3.31 ;
            RECT 82.235 1.35 82.445 3.31 ;
            RECT 83.055 1.35 83.265 3.31 ;
            RECT 83.875 1.35 84.085 3.31 ;
            RECT 84.695 1.35 84.905 3.31 ;
            RECT 85.515 1.35 85.725 3.31 ;
            RECT 86.335 1.35 86.545 3.31 ;
            RECT 87.155 1.35 87.365 3.31 ;
            RECT 87.975 1.35 88.185 3.31 ;
            RECT 78.545 4.805 78.755 9.485 ;
            RECT 79.365 4.805 79.575 9.485 ;
            RECT 80.185 4.805 80.395 9.485 ;
            RECT 81.005 4.805 81.215 9.485 ;
            RECT 81.825 4.805 82.035 9.485 ;
            RECT 82.645 4.805 82.855 9.485 ;
            RECT 83.465 4.805 83.675 9.485 ;
            RECT 84.285 4.805 84.495 9.485 ;
            RECT 85.105 4.805 85.315 9.485 ;
            RECT 85.925 3.575 86.135 4.005 ;
            RECT 78.955 4.055 79.165 4.485 ;
            RECT 88.795 2.965 89.005 3.395 ;
            RECT 89.615 2.965 89.825 3.395 ;
            RECT 89.615 0.7 89.825 3.395 ;
            RECT 88.795 4.68 89.005 5.11 ;
            RECT 89.615 4.68 89.825 5.11 ;
            RECT 89.615 4.68 89.825 10.275 ;
            RECT 89.205 3.815 89.415 4.245 ;
            RECT 90.435 1.35 90.645 3.31 ;
            RECT 91.255 1.35 91.465 3.31 ;
            RECT 92.075 1.35 92.285 3.31 ;
            RECT 91.255 4.805 91.465 9.485 ;
            RECT 92.075 4.805 92.285 9.485 ;
            RECT 90.845 3.575 91.055 4.005 ;
            RECT 91.665 4.055 91.875 4.485 ;
            RECT 92.895 2.965 93.105 3.395 ;
            RECT 93.715 2.965 93.925 3.395 ;
            RECT 93.715 0.7 93.925 3.395 ;
            RECT 92.895 4.68 93.105 5.11 ;
            RECT 93.715 4.68 93.925 5.11 ;
            RECT 93.715 4.68 93.925 10.275 ;
            RECT 93.305 3.815 93.515 4.245 ;
            RECT 94.535 2.965 94.745 3.395 ;
            RECT 95.355 2.965 95.565 3.395 ;
            RECT 95.355 0.7 95.565 3.395 ;
            RECT 94.535 4.68 94.745 5.11 ;
            RECT 95.355 4.68 95.565 5.11 ;
            RECT 95.355 4.68 95.565 10.275 ;
            RECT 94.945 3.815 95.155 4.245 ;
            RECT 96.175 1.35 96.385 3.31 ;
            RECT 96.995 1.35 97.205 3.31 ;
            RECT 97.815 1.35 98.025 3.31 ;
            RECT 96.585 3.815 96.795 4.245 ;
            RECT 10.37 0.7 98.14 1 ;
            RECT 10.37 9.975 98.14 10.275 ;
            RECT 5.305 2.705 5.515 8.405 ;
            RECT 6.125 2.705 6.335 8.405 ;
            RECT 6.125 2.705 6.335 9.185 ;
            RECT 5.715 1.975 5.925 2.405 ;
            RECT 6.945 1.365 7.155 1.795 ;
            RECT 7.765 1.365 7.975 1.795 ;
            RECT 7.765 0.7 7.975 1.795 ;
            RECT 6.945 2.585 7.155 3.525 ;
            RECT 7.765 2.585 7.975 3.525 ;
            RECT 7.765 2.585 7.975 9.185 ;
            RECT 7.355 1.975 7.565 2.405 ;
            RECT 5.19 0.7 8.09 1 ;
            RECT 5.19 8.885 8.09 9.185 ;
            RECT 3.665 8.885 5.195 9.185 ;
            RECT 0.67 6.185 3.67 9.185 ;
            RECT 0.03 0.03 99.02 0.33 ;
            RECT 0.03 10.855 99.02 11.155 ;
            RECT 0.03 0.33 0.33 10.855 ;
            RECT 98.72 0.33 99.02 10.855 ;
            RECT 0.03 0.7 10.37 1 ;
            RECT 98.14 0.7 99.02 1 ;
            RECT 0.03 0.7 5.19 1 ;
            RECT 8.09 0.7 99.02 1 ;
        LAYER Metal2 ;
            RECT 10.49 1.485 10.69 3.325 ;
            RECT 12.13 1.485 12.33 5.04 ;
            RECT 15.82 1.485 16.02 4.175 ;
            RECT 10.9 1.895 11.1 4.175 ;
            RECT 12.95 1.895 13.15 5.04 ;
            RECT 11.72 2.305 11.92 4.175 ;
            RECT 19.51 2.305 19.71 5.29 ;
            RECT 21.56 2.305 21.76 4.175 ;
            RECT 24.02 2.305 24.22 3.935 ;
            RECT 13.36 2.715 13.56 4.175 ;
            RECT 15 2.715 15.2 4.175 ;
            RECT 14.59 1.895 14.79 3.325 ;
            RECT 16.23 1.895 16.43 5.04 ;
            RECT 18.28 1.895 18.48 4.175 ;
            RECT 17.05 1.485 17.25 5.04 ;
            RECT 18.69 1.485 18.89 5.04 ;
            RECT 19.92 1.485 20.12 4.175 ;
            RECT 17.46 2.715 17.66 4.175 ;
            RECT 21.97 1.485 22.17 5.79 ;
            RECT 29.35 1.485 29.55 4.415 ;
            RECT 23.61 1.365 23.81 6.075 ;
            RECT 24.84 3.325 25.04 9.34 ;
            RECT 25.25 1.365 25.45 6.075 ;
            RECT 26.48 3.325 26.68 9.34 ;
            RECT 28.12 3.325 28.32 9.34 ;
            RECT 29.76 3.325 29.96 9.34 ;
            RECT 31.4 3.325 31.6 9.34 ;
            RECT 33.04 3.325 33.24 9.34 ;
            RECT 34.68 3.325 34.88 9.34 ;
            RECT 36.32 3.325 36.52 9.34 ;
            RECT 37.96 3.325 38.16 9.34 ;
            RECT 39.6 3.325 39.8 9.34 ;
            RECT 41.24 3.325 41.44 9.34 ;
            RECT 42.88 3.325 43.08 9.34 ;
            RECT 44.52 3.325 44.72 9.34 ;
            RECT 46.16 3.325 46.36 9.34 ;
            RECT 47.8 3.325 48 9.34 ;
            RECT 49.44 3.325 49.64 9.34 ;
            RECT 51.08 3.325 51.28 9.34 ;
            RECT 52.72 3.325 52.92 9.34 ;
            RECT 54.36 3.325 54.56 9.34 ;
            RECT 56 3.325 56.2 9.34 ;
            RECT 57.64 3.325 57.84 9.34 ;
            RECT 63.38 3.325 63.58 9.34 ;
            RECT 64.61 1.365 64.81 6.075 ;
            RECT 65.02 3.325 65.22 9.34 ;
            RECT 66.25 1.365 66.45 6.075 ;
            RECT 66.66 3.325 66.86 9.34 ;
            RECT 67.89 1.365 68.09 6.075 ;
            RECT 68.3 3.325 68.5 9.34 ;
            RECT 69.94 3.325 70.14 9.34 ;
            RECT 78.55 3.325 78.75 9.34 ;
            RECT 79.78 1.365 79.98 6.075 ;
            RECT 80.19 3.325 80.39 9.34 ;
            RECT 81.42 1.365 81.62 6.075 ;
            RECT 81.83 3.325 82.03 9.34 ;
            RECT 83.06 1.365 83.26 6.075 ;
            RECT 83.47 3.325 83.67 9.34 ;
            RECT 85.11 3.325 85.31 9.34 ;
            RECT 90.44 1.365 90.64 6.075 ;
            RECT 91.26 3.325 91.46 9.34 ;
            RECT 96.18 1.365 96.38 6.075 ;
            RECT 24.43 1.825 24.63 2.545 ;
            RECT 26.07 1.825 26.27 2.545 ;
            RECT 27.71 1.825 27.91 2.545 ;
            RECT 25.66 4.95 25.86 9.34 ;
            RECT 26.89 1.365 27.09 9.315 ;
            RECT 27.3 4.95 27.5 9.34 ;
            RECT 28.53 1.365 28.73 9.315 ;
            RECT 28.94 4.95 29.14 9.34 ;
            RECT 30.58 4.95 30.78 9.34 ;
            RECT 32.22 4.95 32.42 9.34 ;
            RECT 33.86 4.95 34.06 9.34 ;
            RECT 35.5 4.95 35.7 9.34 ;
            RECT 37.14 4.95 37.34 9.34 ;
            RECT 38.78 4.95 38.98 9.34 ;
            RECT 40.42 4.95 40.62 9.34 ;
            RECT 42.06 4.95 42.26 9.34 ;
            RECT 43.7 4.95 43.9 9.34 ;
            RECT 45.34 4.95 45.54 9.34 ;
            RECT 46.98 4.95 47.18 9.34 ;
            RECT 48.62 4.95 48.82 9.34 ;
            RECT 50.26 4.95 50.46 9.34 ;
            RECT 51.9 4.95 52.1 9.34 ;
            RECT 53.54 4.95 53.74 9.34 ;
            RECT 55.18 4.95 55.38 9.34 ;
            RECT 56.82 4.95 57.02 9.34 ;
            RECT 58.46 1.485 58.66 5.04 ;
            RECT 60.51 1.485 60.71 4.175 ;
            RECT 58.87 1.895 59.07 4.175 ;
            RECT 60.1 1.895 60.3 5.29 ;
            RECT 62.15 1.895 62.35 4.175 ;
            RECT 70.76 1.895 70.96 3.935 ;
            RECT 61.74 1.485 61.94 5.79 ;
            RECT 63.79 1.485 63.99 4.415 ;
            RECT 64.2 4.95 64.4 9.34 ;
            RECT 65.84 4.95 66.04 9.34 ;
            RECT 67.48 4.95 67.68 9.34 ;
            RECT 69.12 4.95 69.32 9.34 ;
            RECT 69.53 1.365 69.73 9.315 ;
            RECT 71.17 1.365 71.37 9.315 ;
            RECT 72.81 1.365 73.01 9.315 ;
            RECT 65.43 1.485 65.63 2.475 ;
            RECT 67.07 1.485 67.27 2.475 ;
            RECT 68.71 1.485 68.91 2.475 ;
            RECT 70.35 1.485 70.55 2.475 ;
            RECT 71.99 1.485 72.19 2.475 ;
            RECT 73.63 1.485 73.83 5.04 ;
            RECT 75.68 1.485 75.88 4.175 ;
            RECT 74.04 1.895 74.24 4.175 ;
            RECT 75.27 1.895 75.47 5.29 ;
            RECT 77.32 1.895 77.52 4.175 ;
            RECT 85.93 1.895 86.13 3.935 ;
            RECT 76.91 1.485 77.11 5.79 ;
            RECT 78.96 1.485 79.16 4.415 ;
            RECT 79.37 4.95 79.57 9.34 ;
            RECT 81.01 4.95 81.21 9.34 ;
            RECT 82.65 4.95 82.85 9.34 ;
            RECT 84.29 4.95 84.49 9.34 ;
            RECT 84.7 1.365 84.9 9.315 ;
            RECT 86.34 1.365 86.54 9.315 ;
            RECT 87.98 1.365 88.18 9.315 ;
            RECT 80.6 1.485 80.8 2.475 ;
            RECT 82.24 1.485 82.44 2.475 ;
            RECT 83.88 1.485 84.08 2.475 ;
            RECT 85.52 1.485 85.72 2.475 ;
            RECT 87.16 1.485 87.36 2.475 ;
            RECT 88.8 1.485 89 5.04 ;
            RECT 91.67 1.485 91.87 4.415 ;
            RECT 89.21 1.895 89.41 4.175 ;
            RECT 90.85 1.895 91.05 3.935 ;
            RECT 92.08 1.895 92.28 7.29 ;
            RECT 92.9 1.485 93.1 5.04 ;
            RECT 94.95 1.485 95.15 4.175 ;
            RECT 93.31 1.895 93.51 4.175 ;
            RECT 94.54 1.895 94.74 5.04 ;
            RECT 96.59 1.895 96.79 4.175 ;
            RECT 97.82 1.485 98.02 2.475 ;
            RECT 5.31 2.745 5.51 8.365 ;
            RECT 5.72 2.045 5.92 3.26 ;
            RECT 6.95 1.435 7.15 3.26 ;
            RECT 7.36 2.045 7.56 3.67 ;
            RECT 0.67 6.185 3.67 9.185 ;
            RECT 97.14 9.935 97.52 10.315 ;
        LAYER Metal3 ;
            RECT 10.445 1.53 16.065 1.73 ;
            RECT 10.855 1.94 13.195 2.14 ;
            RECT 11.675 2.35 24.265 2.55 ;
            RECT 13.315 2.76 15.245 2.96 ;
            RECT 14.545 1.94 18.525 2.14 ;
            RECT 17.005 1.53 20.165 1.73 ;
            RECT 17.2 2.76 17.92 2.96 ;
            RECT 21.925 1.53 29.595 1.73 ;
            RECT 23.565 3.2 96.425 6.2 ;
            RECT 24.385 1.94 27.955 2.14 ;
            RECT 25.615 6.44 57.065 9.44 ;
            RECT 58.415 1.53 60.755 1.73 ;
            RECT 58.61 1.94 59.33 2.14 ;
            RECT 60.055 1.94 71.005 2.14 ;
            RECT 61.695 1.53 64.035 1.73 ;
            RECT 64.155 6.44 73.055 9.44 ;
            RECT 65.385 1.53 72.235 1.73 ;
            RECT 73.585 1.53 75.925 1.73 ;
            RECT 73.78 1.94 74.5 2.14 ;
            RECT 75.225 1.94 86.175 2.14 ;
            RECT 76.865 1.53 79.205 1.73 ;
            RECT 79.325 6.44 88.225 9.44 ;
            RECT 80.555 1.53 87.405 1.73 ;
            RECT 88.755 1.53 91.915 1.73 ;
            RECT 89.165 1.94 91.095 2.14 ;
            RECT 91.82 1.94 92.54 2.14 ;
            RECT 92.855 1.53 95.195 1.73 ;
            RECT 93.05 1.94 93.77 2.14 ;
            RECT 94.495 1.94 96.835 2.14 ;
            RECT 97.56 1.53 98.28 1.73 ;
            RECT 5.265 3.865 5.555 6.865 ;
            RECT 5.675 3.015 7.195 3.215 ;
            RECT 7.1 3.425 7.82 3.625 ;
            RECT 0.67 6.185 3.67 9.185 ;
            RECT 97.14 9.935 97.52 10.315 ;
        LAYER Metal4 ;
            RECT 0.67 0 3.67 9.235 ;
            RECT 3.91 3.815 6.91 11.185 ;
            RECT 23.565 3.15 26.565 11.185 ;
            RECT 7.44 0 7.82 3.675 ;
            RECT 10.445 0 10.825 1.78 ;
            RECT 7.44 0 10.825 0.38 ;
            RECT 67.105 6.39 70.105 11.185 ;
            RECT 82.275 6.39 85.275 11.185 ;
            RECT 39.84 0 42.84 9.49 ;
            RECT 14.09 0 14.47 3.01 ;
            RECT 17.37 0 17.75 3.01 ;
            RECT 58.78 0 59.16 2.19 ;
            RECT 73.95 0 74.33 2.19 ;
            RECT 89.94 0 90.32 2.19 ;
            RECT 93.22 0 93.6 2.19 ;
            RECT 91.99 0 92.37 2.19 ;
            RECT 97.73 0 98.11 1.78 ;
            RECT 97.14 0 97.52 10.315 ;
    END
END switches
END LIBRARY

