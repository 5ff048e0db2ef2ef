# switches.lef: written by pitchbank from the cell drawing
VERSION 5.8 ;
MACRO switches
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 105.61 BY 11.27 ;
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
                RECT 3.91 8.27 26.565 11.27 ;
        END
    END VBANK
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal4 ;
                RECT 103.7 0 104.08 0.38 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.03 0 105.58 0.33 ;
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
                RECT 99.78 0 100.16 0.38 ;
        END
    END DsChSen
    PIN ChSenEn
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 96.5 0 96.88 0.38 ;
        END
    END ChSenEn
    PIN CapB1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 67.105 8.27 70.105 11.27 ;
        END
    END CapB1
    PIN CapB2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 82.275 8.27 85.275 11.27 ;
        END
    END CapB2
    PIN ChSL
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 98.55 0 98.93 0.38 ;
        END
    END ChSL
    PIN DsChSL
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 104.29 0 104.67 0.38 ;
        END
    END DsChSL
    OBS
        LAYER Metal1 ;
            RECT 10.485 2.965 10.695 3.395 ;
            RECT 11.305 2.965 11.515 3.395 ;
            RECT 11.305 0.7 11.515 3.395 ;
            RECT 12.125 2.965 12.335 3.395 ;
            RECT 10.485 4.765 10.695 5.195 ;
            RECT 10.485 4.765 10.695 10.36 ;
            RECT 11.305 4.765 11.515 5.195 ;
            RECT 12.125 4.765 12.335 5.195 ;
            RECT 10.895 3.815 11.105 4.245 ;
            RECT 11.715 3.815 11.925 4.245 ;
            RECT 12.945 2.965 13.155 3.395 ;
            RECT 13.765 2.965 13.975 3.395 ;
            RECT 13.765 0.7 13.975 3.395 ;
            RECT 12.945 4.765 13.155 5.195 ;
            RECT 13.765 4.765 13.975 5.195 ;
            RECT 13.765 4.765 13.975 10.36 ;
            RECT 13.355 3.815 13.565 4.245 ;
            RECT 14.585 2.965 14.795 3.395 ;
            RECT 15.405 2.965 15.615 3.395 ;
            RECT 15.405 0.7 15.615 3.395 ;
            RECT 16.225 2.965 16.435 3.395 ;
            RECT 14.585 4.765 14.795 5.195 ;
            RECT 14.585 4.765 14.795 10.36 ;
            RECT 15.405 4.765 15.615 5.195 ;
            RECT 16.225 4.765 16.435 5.195 ;
            RECT 14.995 3.815 15.205 4.245 ;
            RECT 15.815 3.815 16.025 4.245 ;
            RECT 17.045 2.965 17.255 3.395 ;
            RECT 17.865 2.965 18.075 3.395 ;
            RECT 18.685 2.965 18.895 3.395 ;
            RECT 18.685 0.7 18.895 3.395 ;
            RECT 17.045 4.765 17.255 5.195 ;
            RECT 17.865 4.765 18.075 5.195 ;
            RECT 17.865 4.765 18.075 10.36 ;
            RECT 18.685 4.765 18.895 5.195 ;
            RECT 17.455 3.815 17.665 4.245 ;
            RECT 18.275 3.815 18.485 4.245 ;
            RECT 19.505 2.865 19.715 3.295 ;
            RECT 20.325 2.865 20.535 3.295 ;
            RECT 20.325 0.7 20.535 3.295 ;
            RECT 19.505 4.76 19.715 5.7 ;
            RECT 20.325 4.76 20.535 5.7 ;
            RECT 20.325 4.76 20.535 10.36 ;
            RECT 19.915 3.815 20.125 4.245 ;
            RECT 21.145 2.36 21.355 3.3 ;
            RECT 21.145 0.7 21.355 3.3 ;
            RECT 21.965 2.36 22.175 3.3 ;
            RECT 22.785 2.36 22.995 3.3 ;
            RECT 22.785 0.7 22.995 3.3 ;
            RECT 21.145 4.75 21.355 6.71 ;
            RECT 21.145 4.75 21.355 10.36 ;
            RECT 21.965 4.75 22.175 6.71 ;
            RECT 22.785 4.75 22.995 6.71 ;
            RECT 22.785 4.75 22.995 10.36 ;
            RECT 21.555 3.815 21.765 4.245 ;
            RECT 23.605 1.35 23.815 3.31 ;
            RECT 24.425 1.35 24.635 3.31 ;
            RECT 25.245 1.35 25.455 3.31 ;
            RECT 26.065 1.35 26.275 3.31 ;
            RECT 26.885 1.35 27.095 3.31 ;
            RECT 27.705 1.35 27.915 3.31 ;
            RECT 28.525 1.35 28.735 3.31 ;
            RECT 24.835 4.89 25.045 9.57 ;
            RECT 25.655 4.89 25.865 9.57 ;
            RECT 26.475 4.89 26.685 9.57 ;
            RECT 27.295 4.89 27.505 9.57 ;
            RECT 28.115 4.89 28.325 9.57 ;
            RECT 28.935 4.89 29.145 9.57 ;
            RECT 29.755 4.89 29.965 9.57 ;
            RECT 30.575 4.89 30.785 9.57 ;
            RECT 31.395 4.89 31.605 9.57 ;
            RECT 32.215 4.89 32.425 9.57 ;
            RECT 33.035 4.89 33.245 9.57 ;
            RECT 33.855 4.89 34.065 9.57 ;
            RECT 34.675 4.89 34.885 9.57 ;
            RECT 35.495 4.89 35.705 9.57 ;
            RECT 36.315 4.89 36.525 9.57 ;
            RECT 37.135 4.89 37.345 9.57 ;
            RECT 37.955 4.89 38.165 9.57 ;
            RECT 38.775 4.89 38.985 9.57 ;
            RECT 39.595 4.89 39.805 9.57 ;
            RECT 40.415 4.89 40.625 9.57 ;
            RECT 41.235 4.89 41.445 9.57 ;
            RECT 42.055 4.89 42.265 9.57 ;
            RECT 42.875 4.89 43.085 9.57 ;
            RECT 43.695 4.89 43.905 9.57 ;
            RECT 44.515 4.89 44.725 9.57 ;
            RECT 45.335 4.89 45.545 9.57 ;
            RECT 46.155 4.89 46.365 9.57 ;
            RECT 46.975 4.89 47.185 9.57 ;
            RECT 47.795 4.89 48.005 9.57 ;
            RECT 48.615 4.89 48.825 9.57 ;
            RECT 49.435 4.89 49.645 9.57 ;
            RECT 50.255 4.89 50.465 9.57 ;
            RECT 51.075 4.89 51.285 9.57 ;
            RECT 51.895 4.89 52.105 9.57 ;
            RECT 52.715 4.89 52.925 9.57 ;
            RECT 53.535 4.89 53.745 9.57 ;
            RECT 54.355 4.89 54.565 9.57 ;
            RECT 55.175 4.89 55.385 9.57 ;
            RECT 55.995 4.89 56.205 9.57 ;
            RECT 56.815 4.89 57.025 9.57 ;
            RECT 57.635 4.89 57.845 9.57 ;
            RECT 24.015 3.575 24.225 4.005 ;
            RECT 29.345 4.055 29.555 4.485 ;
            RECT 58.455 2.965 58.665 3.395 ;
            RECT 59.275 2.965 59.485 3.395 ;
            RECT 59.275 0.7 59.485 3.395 ;
            RECT 58.455 4.765 58.665 5.195 ;
            RECT 59.275 4.765 59.485 5.195 ;
            RECT 59.275 4.765 59.485 10.36 ;
            RECT 58.865 3.815 59.075 4.245 ;
            RECT 60.095 2.865 60.305 3.295 ;
            RECT 60.915 2.865 61.125 3.295 ;
            RECT 60.915 0.7 61.125 3.295 ;
            RECT 60.095 4.76 60.305 5.7 ;
            RECT 60.915 4.76 61.125 5.7 ;
            RECT 60.915 4.76 61.125 10.36 ;
            RECT 60.505 3.815 60.715 4.245 ;
            RECT 61.735 2.36 61.945 3.3 ;
            RECT 62.555 2.36 62.765 3.3 ;
            RECT 62.555 0.7 62.765 3.3 ;
            RECT 61.735 4.75 61.945 6.71 ;
            RECT 62.555 4.75 62.765 6.71 ;
            RECT 62.555 4.75 62.765 10.36 ;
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
            RECT 63.375 4.89 63.585 9.57 ;
            RECT 64.195 4.89 64.405 9.57 ;
            RECT 65.015 4.89 65.225 9.57 ;
            RECT 65.835 4.89 66.045 9.57 ;
            RECT 66.655 4.89 66.865 9.57 ;
            RECT 67.475 4.89 67.685 9.57 ;
            RECT 68.295 4.89 68.505 9.57 ;
            RECT 69.115 4.89 69.325 9.57 ;
            RECT 69.935 4.89 70.145 9.57 ;
            RECT 70.755 3.575 70.965 4.005 ;
            RECT 63.785 4.055 63.995 4.485 ;
            RECT 73.625 2.965 73.835 3.395 ;
            RECT 74.445 2.965 74.655 3.395 ;
            RECT 74.445 0.7 74.655 3.395 ;
            RECT 73.625 4.765 73.835 5.195 ;
            RECT 74.445 4.765 74.655 5.195 ;
            RECT 74.445 4.765 74.655 10.36 ;
            RECT 74.035 3.815 74.245 4.245 ;
            RECT 75.265 2.865 75.475 3.295 ;
            RECT 76.085 2.865 76.295 3.295 ;
            RECT 76.085 0.7 76.295 3.295 ;
            RECT 75.265 4.76 75.475 5.7 ;
            RECT 76.085 4.76 76.295 5.7 ;
            RECT 76.085 4.76 76.295 10.36 ;
            RECT 75.675 3.815 75.885 4.245 ;
            RECT 76.905 2.36 77.115 3.3 ;
            RECT 77.725 2.36 77.935 3.3 ;
            RECT 77.725 0.7 77.935 3.3 ;
            RECT 76.905 4.75 77.115 6.71 ;
            RECT 77.725 4.75 77.935 6.71 ;
            RECT 77.725 4.75 77.935 10.36 ;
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
            RECT 78.545 4.89 78.755 9.57 ;
            RECT 79.365 4.89 79.575 9.57 ;
            RECT 80.185 4.89 80.395 9.57 ;
            RECT 81.005 4.89 81.215 9.57 ;
            RECT 81.825 4.89 82.035 9.57 ;
            RECT 82.645 4.89 82.855 9.57 ;
            RECT 83.465 4.89 83.675 9.57 ;
            RECT 84.285 4.89 84.495 9.57 ;
            RECT 85.105 4.89 85.315 9.57 ;
            RECT 85.925 3.575 86.135 4.005 ;
            RECT 78.955 4.055 79.165 4.485 ;
            RECT 89.615 2.36 89.825 3.3 ;
            RECT 89.615 0.7 89.825 3.3 ;
            RECT 90.435 2.36 90.645 3.3 ;
            RECT 91.255 2.36 91.465 3.3 ;
            RECT 91.255 0.7 91.465 3.3 ;
            RECT 88.795 4.665 89.005 5.095 ;
            RECT 88.795 4.665 89.005 10.36 ;
            RECT 90.435 4.665 90.645 5.095 ;
            RECT 92.075 4.665 92.285 5.095 ;
            RECT 89.615 3.815 89.825 4.245 ;
            RECT 90.025 3.815 90.235 4.245 ;
            RECT 90.845 3.815 91.055 4.245 ;
            RECT 91.255 3.815 91.465 4.245 ;
            RECT 92.895 2.36 93.105 3.3 ;
            RECT 93.715 2.36 93.925 3.3 ;
            RECT 94.535 2.36 94.745 3.3 ;
            RECT 94.535 0.7 94.745 3.3 ;
            RECT 93.305 3.815 93.515 4.245 ;
            RECT 95.355 2.965 95.565 3.395 ;
            RECT 96.175 2.965 96.385 3.395 ;
            RECT 96.175 0.7 96.385 3.395 ;
            RECT 95.355 4.765 95.565 5.195 ;
            RECT 96.175 4.765 96.385 5.195 ;
            RECT 96.175 4.765 96.385 10.36 ;
            RECT 95.765 3.815 95.975 4.245 ;
            RECT 96.995 1.35 97.205 3.31 ;
            RECT 97.815 1.35 98.025 3.31 ;
            RECT 98.635 1.35 98.845 3.31 ;
            RECT 97.815 4.89 98.025 9.57 ;
            RECT 98.635 4.89 98.845 9.57 ;
            RECT 97.405 3.575 97.615 4.005 ;
            RECT 98.225 4.055 98.435 4.485 ;
            RECT 99.455 2.965 99.665 3.395 ;
            RECT 100.275 2.965 100.485 3.395 ;
            RECT 100.275 0.7 100.485 3.395 ;
            RECT 99.455 4.765 99.665 5.195 ;
            RECT 100.275 4.765 100.485 5.195 ;
            RECT 100.275 4.765 100.485 10.36 ;
            RECT 99.865 3.815 100.075 4.245 ;
            RECT 101.095 2.965 101.305 3.395 ;
            RECT 101.915 2.965 102.125 3.395 ;
            RECT 101.915 0.7 102.125 3.395 ;
            RECT 101.095 4.765 101.305 5.195 ;
            RECT 101.915 4.765 102.125 5.195 ;
            RECT 101.915 4.765 102.125 10.36 ;
            RECT 101.505 3.815 101.715 4.245 ;
            RECT 102.735 1.35 102.945 3.31 ;
            RECT 103.555 1.35 103.765 3.31 ;
            RECT 104.375 1.35 104.585 3.31 ;
            RECT 103.145 3.815 103.355 4.245 ;
            RECT 10.37 0.7 104.7 1 ;
            RECT 10.37 10.06 104.7 10.36 ;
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
            RECT 0.03 0.03 105.58 0.33 ;
            RECT 0.03 10.94 105.58 11.24 ;
            RECT 0.03 0.33 0.33 10.94 ;
            RECT 105.28 0.33 105.58 10.94 ;
            RECT 0.03 0.7 10.37 1 ;
            RECT 104.7 0.7 105.58 1 ;
            RECT 0.03 0.7 5.19 1 ;
            RECT 8.09 0.7 105.58 1 ;
        LAYER Metal2 ;
            RECT 10.49 1.53 10.69 3.325 ;
            RECT 12.13 1.53 12.33 5.125 ;
            RECT 15.82 1.53 16.02 4.175 ;
            RECT 10.9 1.94 11.1 4.175 ;
            RECT 12.95 1.94 13.15 5.125 ;
            RECT 11.72 2.35 11.92 4.175 ;
            RECT 19.51 2.35 19.71 5.375 ;
            RECT 21.56 2.35 21.76 4.175 ;
            RECT 24.02 2.35 24.22 3.935 ;
            RECT 13.36 2.76 13.56 4.175 ;
            RECT 15 2.76 15.2 4.175 ;
            RECT 14.59 1.94 14.79 3.325 ;
            RECT 16.23 1.94 16.43 5.125 ;
            RECT 18.28 1.94 18.48 4.175 ;
            RECT 17.05 1.53 17.25 5.125 ;
            RECT 18.69 1.53 18.89 5.125 ;
            RECT 19.92 1.53 20.12 4.175 ;
            RECT 17.46 2.76 17.66 4.175 ;
            RECT 21.97 1.53 22.17 5.875 ;
            RECT 29.35 1.53 29.55 4.415 ;
            RECT 23.61 1.365 23.81 6.12 ;
            RECT 24.84 3.37 25.04 9.425 ;
            RECT 25.25 1.365 25.45 6.12 ;
            RECT 26.48 3.37 26.68 9.425 ;
            RECT 28.12 3.37 28.32 9.425 ;
            RECT 29.76 3.37 29.96 9.425 ;
            RECT 31.4 3.37 31.6 9.425 ;
            RECT 33.04 3.37 33.24 9.425 ;
            RECT 34.68 3.37 34.88 9.425 ;
            RECT 36.32 3.37 36.52 9.425 ;
            RECT 37.96 3.37 38.16 9.425 ;
            RECT 39.6 3.37 39.8 9.425 ;
            RECT 41.24 3.37 41.44 9.425 ;
            RECT 42.88 3.37 43.08 9.425 ;
            RECT 44.52 3.37 44.72 9.425 ;
            RECT 46.16 3.37 46.36 9.425 ;
            RECT 47.8 3.37 48 9.425 ;
            RECT 49.44 3.37 49.64 9.425 ;
            RECT 51.08 3.37 51.28 9.425 ;
            RECT 52.72 3.37 52.92 9.425 ;
            RECT 54.36 3.37 54.56 9.425 ;
            RECT 56 3.37 56.2 9.425 ;
            RECT 57.64 3.37 57.84 9.425 ;
            RECT 63.38 3.37 63.58 9.425 ;
            RECT 64.61 1.365 64.81 6.12 ;
            RECT 65.02 3.37 65.22 9.425 ;
            RECT 66.25 1.365 66.45 6.12 ;
            RECT 66.66 3.37 66.86 9.425 ;
            RECT 67.89 1.365 68.09 6.12 ;
            RECT 68.3 3.37 68.5 9.425 ;
            RECT 69.94 3.37 70.14 9.425 ;
            RECT 78.55 3.37 78.75 9.425 ;
            RECT 79.78 1.365 79.98 6.12 ;
            RECT 80.19 3.37 80.39 9.425 ;
            RECT 81.42 1.365 81.62 6.12 ;
            RECT 81.83 3.37 82.03 9.425 ;
            RECT 83.06 1.365 83.26 6.12 ;
            RECT 83.47 3.37 83.67 9.425 ;
            RECT 85.11 3.37 85.31 9.425 ;
            RECT 90.85 3.37 91.05 6.12 ;
            RECT 91.26 3.37 91.46 6.12 ;
            RECT 92.9 2.48 93.1 6.12 ;
            RECT 97 1.365 97.2 6.12 ;
            RECT 97.82 3.37 98.02 9.425 ;
            RECT 102.74 1.365 102.94 6.12 ;
            RECT 24.43 1.845 24.63 2.57 ;
            RECT 26.07 1.845 26.27 2.57 ;
            RECT 27.71 1.845 27.91 2.57 ;
            RECT 25.66 5.035 25.86 9.425 ;
            RECT 26.89 1.365 27.09 9.36 ;
            RECT 27.3 5.035 27.5 9.425 ;
            RECT 28.53 1.365 28.73 9.36 ;
            RECT 28.94 5.035 29.14 9.425 ;
            RECT 30.58 5.035 30.78 9.425 ;
            RECT 32.22 5.035 32.42 9.425 ;
            RECT 33.86 5.035 34.06 9.425 ;
            RECT 35.5 5.035 35.7 9.425 ;
            RECT 37.14 5.035 37.34 9.425 ;
            RECT 38.78 5.035 38.98 9.425 ;
            RECT 40.42 5.035 40.62 9.425 ;
            RECT 42.06 5.035 42.26 9.425 ;
            RECT 43.7 5.035 43.9 9.425 ;
            RECT 45.34 5.035 45.54 9.425 ;
            RECT 46.98 5.035 47.18 9.425 ;
            RECT 48.62 5.035 48.82 9.425 ;
            RECT 50.26 5.035 50.46 9.425 ;
            RECT 51.9 5.035 52.1 9.425 ;
            RECT 53.54 5.035 53.74 9.425 ;
            RECT 55.18 5.035 55.38 9.425 ;
            RECT 56.82 5.035 57.02 9.425 ;
            RECT 58.46 1.53 58.66 5.125 ;
            RECT 60.51 1.53 60.71 4.175 ;
            RECT 58.87 1.94 59.07 4.175 ;
            RECT 60.1 1.94 60.3 5.375 ;
            RECT 62.15 1.94 62.35 4.175 ;
            RECT 70.76 1.94 70.96 3.935 ;
            RECT 61.74 1.53 61.94 5.875 ;
            RECT 63.79 1.53 63.99 4.415 ;
            RECT 64.2 5.035 64.4 9.425 ;
            RECT 65.84 5.035 66.04 9.425 ;
            RECT 67.48 5.035 67.68 9.425 ;
            RECT 69.12 5.035 69.32 9.425 ;
            RECT 69.53 1.365 69.73 9.36 ;
            RECT 71.17 1.365 71.37 9.36 ;
            RECT 72.81 1.365 73.01 9.36 ;
            RECT 65.43 1.53 65.63 2.475 ;
            RECT 67.07 1.53 67.27 2.475 ;
            RECT 68.71 1.53 68.91 2.475 ;
            RECT 70.35 1.53 70.55 2.475 ;
            RECT 71.99 1.53 72.19 2.475 ;
            RECT 73.63 1.53 73.83 5.125 ;
            RECT 75.68 1.53 75.88 4.175 ;
            RECT 74.04 1.94 74.24 4.175 ;
            RECT 75.27 1.94 75.47 5.375 ;
            RECT 77.32 1.94 77.52 4.175 ;
            RECT 85.93 1.94 86.13 3.935 ;
            RECT 76.91 1.53 77.11 5.875 ;
            RECT 78.96 1.53 79.16 4.415 ;
            RECT 79.37 5.035 79.57 9.425 ;
            RECT 81.01 5.035 81.21 9.425 ;
            RECT 82.65 5.035 82.85 9.425 ;
            RECT 84.29 5.035 84.49 9.425 ;
            RECT 84.7 1.365 84.9 9.36 ;
            RECT 86.34 1.365 86.54 9.36 ;
            RECT 87.98 1.365 88.18 9.36 ;
            RECT 80.6 1.53 80.8 2.475 ;
            RECT 82.24 1.53 82.44 2.475 ;
            RECT 83.88 1.53 84.08 2.475 ;
            RECT 85.52 1.53 85.72 2.475 ;
            RECT 87.16 1.53 87.36 2.475 ;
            RECT 89.62 1.53 89.82 4.175 ;
            RECT 90.03 1.53 90.23 4.175 ;
            RECT 90.44 1.94 90.64 2.975 ;
            RECT 92.08 1.94 92.28 5.025 ;
            RECT 93.31 1.94 93.51 4.175 ;
            RECT 95.36 1.53 95.56 5.125 ;
            RECT 98.23 1.53 98.43 4.415 ;
            RECT 95.77 1.94 95.97 4.175 ;
            RECT 97.41 1.94 97.61 3.935 ;
            RECT 98.64 1.94 98.84 7.375 ;
            RECT 99.46 1.53 99.66 5.125 ;
            RECT 101.51 1.53 101.71 4.175 ;
            RECT 99.87 1.94 100.07 4.175 ;
            RECT 101.1 1.94 101.3 5.125 ;
            RECT 103.15 1.94 103.35 4.175 ;
            RECT 104.38 1.53 104.58 2.475 ;
            RECT 5.31 2.745 5.51 8.365 ;
            RECT 5.72 2.045 5.92 3.26 ;
            RECT 6.95 1.435 7.15 3.26 ;
            RECT 7.36 2.045 7.56 3.67 ;
            RECT 0.67 6.185 3.67 9.185 ;
            RECT 103.7 10.02 104.08 10.4 ;
        LAYER Metal3 ;
            RECT 10.445 1.575 16.065 1.775 ;
            RECT 10.855 1.985 13.195 2.185 ;
            RECT 11.675 2.395 24.265 2.595 ;
            RECT 13.315 2.805 15.245 3.005 ;
            RECT 14.545 1.985 18.525 2.185 ;
            RECT 17.005 1.575 20.165 1.775 ;
            RECT 17.2 2.805 17.92 3.005 ;
            RECT 21.925 1.575 29.595 1.775 ;
            RECT 23.565 3.245 102.985 6.245 ;
            RECT 24.385 1.985 27.955 2.185 ;
            RECT 25.615 6.485 57.065 9.485 ;
            RECT 58.415 1.575 60.755 1.775 ;
            RECT 58.61 1.985 59.33 2.185 ;
            RECT 60.055 1.985 71.005 2.185 ;
            RECT 61.695 1.575 64.035 1.775 ;
            RECT 64.155 6.485 73.055 9.485 ;
            RECT 65.385 1.575 72.235 1.775 ;
            RECT 73.585 1.575 75.925 1.775 ;
            RECT 73.78 1.985 74.5 2.185 ;
            RECT 75.225 1.985 86.175 2.185 ;
            RECT 76.865 1.575 79.205 1.775 ;
            RECT 79.325 6.485 88.225 9.485 ;
            RECT 80.555 1.575 87.405 1.775 ;
            RECT 89.565 1.575 90.285 1.775 ;
            RECT 90.395 1.985 93.555 2.185 ;
            RECT 95.315 1.575 98.475 1.775 ;
            RECT 95.725 1.985 97.655 2.185 ;
            RECT 98.38 1.985 99.1 2.185 ;
            RECT 99.415 1.575 101.755 1.775 ;
            RECT 99.61 1.985 100.33 2.185 ;
            RECT 101.055 1.985 103.395 2.185 ;
            RECT 104.12 1.575 104.84 1.775 ;
            RECT 5.265 3.865 5.555 6.865 ;
            RECT 5.675 3.015 7.195 3.215 ;
            RECT 7.1 3.425 7.82 3.625 ;
            RECT 0.67 6.185 3.67 9.185 ;
            RECT 103.7 10.02 104.08 10.4 ;
        LAYER Metal4 ;
            RECT 0.67 0 3.67 9.235 ;
            RECT 3.91 3.815 6.91 11.27 ;
            RECT 23.565 3.195 26.565 11.27 ;
            RECT 7.44 0 7.82 3.675 ;
            RECT 10.445 0 10.825 1.825 ;
            RECT 7.44 0 10.825 0.38 ;
            RECT 67.105 6.435 70.105 11.27 ;
            RECT 82.275 6.435 85.275 11.27 ;
            RECT 39.84 0 42.84 9.535 ;
            RECT 14.09 0 14.47 3.055 ;
            RECT 17.37 0 17.75 3.055 ;
            RECT 58.78 0 59.16 2.235 ;
            RECT 73.95 0 74.33 2.235 ;
            RECT 96.5 0 96.88 2.235 ;
            RECT 99.78 0 100.16 2.235 ;
            RECT 98.55 0 98.93 2.235 ;
            RECT 104.29 0 104.67 1.825 ;
            RECT 103.7 0 104.08 10.4 ;
            RECT 89.735 0 90.115 1.825 ;
        LAYER Metal5 ;
            RECT 0.67 0.24 90.115 0.62 ;
    END
END switches
END LIBRARY

