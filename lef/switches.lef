# switches.lef: written by pitchbank from the cell drawing
VERSION 5.8 ;
MACRO switches
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 94.13 BY 11.185 ;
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
                RECT 34.92 0 37.92 3 ;
        END
    END VOUT
    PIN VBANK
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 3.91 8.185 21.645 11.185 ;
        END
    END VBANK
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal4 ;
                RECT 92.22 0 92.6 0.38 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.03 0 94.1 0.33 ;
        END
    END VSS
    PIN ChSwOn
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 7.44 0 11.02 0.38 ;
        END
    END ChSwOn
    PIN DsChSwOn
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 12.45 0 12.83 0.38 ;
        END
    END DsChSwOn
    PIN SW1
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 53.86 0 54.24 0.38 ;
        END
    END SW1
    PIN SW2
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 69.03 0 69.41 0.38 ;
        END
    END SW2
    PIN DsChSen
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 88.3 0 88.68 0.38 ;
        END
    END DsChSen
    PIN ChSenEn
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 85.02 0 85.4 0.38 ;
        END
    END ChSenEn
    PIN CapB1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 62.185 8.185 65.185 11.185 ;
        END
    END CapB1
    PIN CapB2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 77.355 8.185 80.355 11.185 ;
        END
    END CapB2
    PIN ChSL
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 87.07 0 87.45 0.38 ;
        END
    END ChSL
    PIN DsChSL
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 92.81 0 93.19 0.38 ;
        END
    END DsChSL
    OBS
        LAYER Metal1 ;
            RECT 10.485 2.965 10.695 3.395 ;
            RECT 11.305 2.965 11.515 3.395 ;
            RECT 11.305 0.7 11.515 3.395 ;
            RECT 10.485 4.68 10.695 5.11 ;
            RECT 11.305 4.68 11.515 5.11 ;
            RECT 11.305 4.68 11.515 10.275 ;
            RECT 10.895 3.815 11.105 4.245 ;
            RECT 12.125 2.965 12.335 3.395 ;
            RECT 12.945 2.965 13.155 3.395 ;
            RECT 13.765 2.965 13.975 3.395 ;
            RECT 13.765 0.7 13.975 3.395 ;
            RECT 12.125 4.68 12.335 5.11 ;
            RECT 12.945 4.68 13.155 5.11 ;
            RECT 12.945 4.68 13.155 10.275 ;
            RECT 13.765 4.68 13.975 5.11 ;
            RECT 12.535 3.815 12.745 4.245 ;
            RECT 13.355 3.815 13.565 4.245 ;
            RECT 14.585 2.865 14.795 3.295 ;
            RECT 15.405 2.865 15.615 3.295 ;
            RECT 15.405 0.7 15.615 3.295 ;
            RECT 14.585 4.675 14.795 5.615 ;
            RECT 15.405 4.675 15.615 5.615 ;
            RECT 15.405 4.675 15.615 10.275 ;
            RECT 14.995 3.815 15.205 4.245 ;
            RECT 16.225 2.36 16.435 3.3 ;
            RECT 16.225 0.7 16.435 3.3 ;
            RECT 17.045 2.36 17.255 3.3 ;
            RECT 17.865 2.36 18.075 3.3 ;
            RECT 17.865 0.7 18.075 3.3 ;
            RECT 16.225 4.665 16.435 6.625 ;
            RECT 16.225 4.665 16.435 10.275 ;
            RECT 17.045 4.665 17.255 6.625 ;
            RECT 17.865 4.665 18.075 6.625 ;
            RECT 17.865 4.665 18.075 10.275 ;
            RECT 16.635 3.815 16.845 4.245 ;
            RECT 18.685 1.35 18.895 3.31 ;
            RECT 19.505 1.35 19.715 3.31 ;
            RECT 20.325 1.35 20.535 3.31 ;
            RECT 21.145 1.35 21.355 3.31 ;
            RECT 21.965 1.35 22.175 3.31 ;
            RECT 22.785 1.35 22.995 3.31 ;
            RECT 23.605 1.35 23.815 3.31 ;
            RECT 19.915 4.805 20.125 9.485 ;
            RECT 20.735 4.805 20.945 9.485 ;
            RECT 21.555 4.805 21.765 9.485 ;
            RECT 22.375 4.805 22.585 9.485 ;
            RECT 23.195 4.805 23.405 9.485 ;
            RECT 24.015 4.805 24.225 9.485 ;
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
            RECT 19.095 3.575 19.305 4.005 ;
            RECT 24.425 4.055 24.635 4.485 ;
            RECT 53.535 2.965 53.745 3.395 ;
            RECT 54.355 2.965 54.565 3.395 ;
            RECT 54.355 0.7 54.565 3.395 ;
            RECT 53.535 4.68 53.745 5.11 ;
            RECT 54.355 4.68 54.565 5.11 ;
            RECT 54.355 4.68 54.565 10.275 ;
            RECT 53.945 3.815 54.155 4.245 ;
            RECT 55.175 2.865 55.385 3.295 ;
            RECT 55.995 2.865 56.205 3.295 ;
            RECT 55.995 0.7 56.205 3.295 ;
            RECT 55.175 4.675 55.385 5.615 ;
            RECT 55.995 4.675 56.205 5.615 ;
            RECT 55.995 4.675 56.205 10.275 ;
            RECT 55.585 3.815 55.795 4.245 ;
            RECT 56.815 2.36 57.025 3.3 ;
            RECT 57.635 2.36 57.845 3.3 ;
            RECT 57.635 0.7 57.845 3.3 ;
            RECT 56.815 4.665 57.025 6.625 ;
            RECT 57.635 4.665 57.845 6.625 ;
            RECT 57.635 4.665 57.845 10.275 ;
            RECT 57.225 3.815 57.435 4.245 ;
            RECT 59.685 1.35 59.895 3.31 ;
            RECT 60.505 1.35 60.715 3.31 ;
            RECT 61.325 1.35 61.535 3.31 ;
            RECT 62.145 1.35 62.355 3.31 ;
            RECT 62.965 1.35 63.175 3.31 ;
            RECT 63.785 1.35 63.995 3.31 ;
            RECT 64.605 1.35 64.815 3.31 ;
            RECT 65.425 1.35 65.635 3.31 ;
            RECT 66.245 1.35 66.455 3.31 ;
            RECT 67.065 1.35 67.275 3.31 ;
            RECT 67.885 1.35 68.095 3.31 ;
            RECT 58.455 4.805 58.665 9.485 ;
            RECT 59.275 4.805 59.485 9.485 ;
            RECT 60.095 4.805 60.305 9.485 ;
            RECT 60.915 4.805 61.125 9.485 ;
            RECT 61.735 4.805 61.945 9.485 ;
            RECT 62.555 4.805 62.765 9.485 ;
            RECT 63.375 4.805 63.585 9.485 ;
            RECT 64.195 4.805 64.405 9.485 ;
            RECT 65.015 4.805 65.225 9.485 ;
            RECT 65.835 3.575 66.045 4.005 ;
            RECT 58.865 4.055 59.075 4.485 ;
            RECT 68.705 2.965 68.915 3.395 ;
            RECT 69.525 2.965 69.735 3.395 ;
            RECT 69.525 0.7 69.735 3.395 ;
            RECT 68.705 4.68 68.915 5.11 ;
            RECT 69.525 4.68 69.735 5.11 ;
            RECT 69.525 4.68 69.735 10.275 ;
            RECT 69.115 3.815 69.325 4.245 ;
            RECT 70.345 2.865 70.555 3.295 ;
            RECT 71.165 2.865 71.375 3.295 ;
            RECT 71.165 0.7 71.375 3.295 ;
            RECT 70.345 4.675 70.555 5.615 ;
            RECT 71.165 4.675 71.375 5.615 ;
            RECT 71.165 4.675 71.375 10.275 ;
            RECT 70.755 3.815 70.965 4.245 ;
            RECT 71.985 2.36 72.195 3.3 ;
            RECT 72.805 2.36 73.015 3.3 ;
            RECT 72.805 0.7 73.015 3.3 ;
            RECT 71.985 4.665 72.195 6.625 ;
            RECT 72.805 4.665 73.015 6.625 ;
            RECT 72.805 4.665 73.015 10.275 ;
            RECT 72.395 3.815 72.605 4.245 ;
            RECT 74.855 1.35 75.065 3.31 ;
            RECT 75.675 1.35 75.885 3.31 ;
            RECT 76.495 1.35 76.705 3.31 ;
            RECT 77.315 1.35 77.525 3.31 ;
            RECT 78.135 1.35 78.345 3.31 ;
            RECT 78.955 1.35 79.165 3.31 ;
            RECT 79.775 1.35 79.985 3.31 ;
            RECT 80.595 1.35 80.805 3.31 ;
            RECT 81.415 1.35 81.625 3.31 ;
            RECT 82.235 1.35 82.445 3.31 ;
            RECT 83.055 1.35 83.265 3.31 ;
            RECT 73.625 4.805 73.835 9.485 ;
            RECT 74.445 4.805 74.655 9.485 ;
            RECT 75.265 4.805 75.475 9.485 ;
            RECT 76.085 4.805 76.295 9.485 ;
            RECT 76.905 4.805 77.115 9.485 ;
            RECT 77.725 4.805 77.935 9.485 ;
            RECT 78.545 4.805 78.755 9.485 ;
            RECT 79.365 4.805 79.575 9.485 ;
            RECT 80.185 4.805 80.395 9.485 ;
            RECT 81.005 3.575 81.215 4.005 ;
            RECT 74.035 4.055 74.245 4.485 ;
            RECT 83.875 2.965 84.085 3.395 ;
            RECT 84.695 2.965 84.905 3.395 ;
            RECT 84.695 0.7 84.905 3.395 ;
            RECT 83.875 4.68 84.085 5.11 ;
            RECT 84.695 4.68 84.905 5.11 ;
            RECT 84.695 4.68 84.905 10.275 ;
            RECT 84.285 3.815 84.495 4.245 ;
            RECT 85.515 1.35 85.725 3.31 ;
            RECT 86.335 1.35 86.545 3.31 ;
            RECT 87.155 1.35 87.365 3.31 ;
            RECT 86.335 4.805 86.545 9.485 ;
            RECT 87.155 4.805 87.365 9.485 ;
            RECT 85.925 3.575 86.135 4.005 ;
            RECT 86.745 4.055 86.955 4.485 ;
            RECT 87.975 2.965 88.185 3.395 ;
            RECT 88.795 2.965 89.005 3.395 ;
            RECT 88.795 0.7 89.005 3.395 ;
            RECT 87.975 4.68 88.185 5.11 ;
            RECT 88.795 4.68 89.005 5.11 ;
            RECT 88.795 4.68 89.005 10.275 ;
            RECT 88.385 3.815 88.595 4.245 ;
            RECT 89.615 2.965 89.825 3.395 ;
            RECT 90.435 2.965 90.645 3.395 ;
            RECT 90.435 0.7 90.645 3.395 ;
            RECT 89.615 4.68 89.825 5.11 ;
            RECT 90.435 4.68 90.645 5.11 ;
            RECT 90.435 4.68 90.645 10.275 ;
            RECT 90.025 3.815 90.235 4.245 ;
            RECT 91.255 1.35 91.465 3.31 ;
            RECT 92.075 1.35 92.285 3.31 ;
            RECT 92.895 1.35 93.105 3.31 ;
            RECT 91.665 3.815 91.875 4.245 ;
            RECT 10.37 0.7 93.22 1 ;
            RECT 10.37 9.975 93.22 10.275 ;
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
            RECT 0.03 0.03 94.1 0.33 ;
            RECT 0.03 10.855 94.1 11.155 ;
            RECT 0.03 0.33 0.33 10.855 ;
            RECT 93.8 0.33 94.1 10.855 ;
            RECT 0.03 0.7 10.37 1 ;
            RECT 93.22 0.7 94.1 1 ;
            RECT 0.03 0.7 5.19 1 ;
            RECT 8.09 0.7 94.1 1 ;
        LAYER Metal2 ;
            RECT 10.49 1.69 10.69 5.04 ;
            RECT 13.36 1.69 13.56 4.175 ;
            RECT 10.9 2.1 11.1 4.175 ;
            RECT 12.13 2.1 12.33 5.04 ;
            RECT 13.77 2.1 13.97 5.04 ;
            RECT 15 2.1 15.2 4.175 ;
            RECT 12.54 2.51 12.74 4.175 ;
            RECT 14.59 1.69 14.79 5.29 ;
            RECT 16.64 1.69 16.84 4.175 ;
            RECT 19.1 1.69 19.3 3.935 ;
            RECT 17.05 2.1 17.25 5.79 ;
            RECT 24.43 2.1 24.63 4.415 ;
            RECT 18.69 1.365 18.89 5.87 ;
            RECT 19.92 3.12 20.12 9.34 ;
            RECT 20.33 1.365 20.53 5.87 ;
            RECT 21.56 3.12 21.76 9.34 ;
            RECT 23.2 3.12 23.4 9.34 ;
            RECT 24.84 3.12 25.04 9.34 ;
            RECT 26.48 3.12 26.68 9.34 ;
            RECT 28.12 3.12 28.32 9.34 ;
            RECT 29.76 3.12 29.96 9.34 ;
            RECT 31.4 3.12 31.6 9.34 ;
            RECT 33.04 3.12 33.24 9.34 ;
            RECT 34.68 3.12 34.88 9.34 ;
            RECT 36.32 3.12 36.52 9.34 ;
            RECT 37.96 3.12 38.16 9.34 ;
            RECT 39.6 3.12 39.8 9.34 ;
            RECT 41.24 3.12 41.44 9.34 ;
            RECT 42.88 3.12 43.08 9.34 ;
            RECT 44.52 3.12 44.72 9.34 ;
            RECT 46.16 3.12 46.36 9.34 ;
            RECT 47.8 3.12 48 9.34 ;
            RECT 49.44 3.12 49.64 9.34 ;
            RECT 51.08 3.12 51.28 9.34 ;
            RECT 52.72 3.12 52.92 9.34 ;
            RECT 58.46 3.12 58.66 9.34 ;
            RECT 59.69 1.365 59.89 5.87 ;
            RECT 60.1 3.12 60.3 9.34 ;
            RECT 61.33 1.365 61.53 5.87 ;
            RECT 61.74 3.12 61.94 9.34 ;
            RECT 62.97 1.365 63.17 5.87 ;
            RECT 63.38 3.12 63.58 9.34 ;
            RECT 65.02 3.12 65.22 9.34 ;
            RECT 73.63 3.12 73.83 9.34 ;
            RECT 74.86 1.365 75.06 5.87 ;
            RECT 75.27 3.12 75.47 9.34 ;
            RECT 76.5 1.365 76.7 5.87 ;
            RECT 76.91 3.12 77.11 9.34 ;
            RECT 78.14 1.365 78.34 5.87 ;
            RECT 78.55 3.12 78.75 9.34 ;
            RECT 80.19 3.12 80.39 9.34 ;
            RECT 85.52 1.365 85.72 5.87 ;
            RECT 86.34 3.12 86.54 9.34 ;
            RECT 91.26 1.365 91.46 5.87 ;
            RECT 19.51 2.13 19.71 2.855 ;
            RECT 21.15 2.13 21.35 2.855 ;
            RECT 22.79 2.13 22.99 2.855 ;
            RECT 20.74 4.95 20.94 9.34 ;
            RECT 21.97 1.365 22.17 9.11 ;
            RECT 22.38 4.95 22.58 9.34 ;
            RECT 23.61 1.365 23.81 9.11 ;
            RECT 24.02 4.95 24.22 9.34 ;
            RECT 25.66 4.95 25.86 9.34 ;
            RECT 27.3 4.95 27.5 9.34 ;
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
            RECT 53.54 1.69 53.74 5.04 ;
            RECT 55.59 1.69 55.79 4.175 ;
            RECT 53.95 2.1 54.15 4.175 ;
            RECT 55.18 2.1 55.38 5.29 ;
            RECT 57.23 2.1 57.43 4.175 ;
            RECT 65.84 2.1 66.04 3.935 ;
            RECT 56.82 1.69 57.02 5.79 ;
            RECT 58.87 1.69 59.07 4.415 ;
            RECT 59.28 4.95 59.48 9.34 ;
            RECT 60.92 4.95 61.12 9.34 ;
            RECT 62.56 4.95 62.76 9.34 ;
            RECT 64.2 4.95 64.4 9.34 ;
            RECT 64.61 1.365 64.81 9.11 ;
            RECT 66.25 1.365 66.45 9.11 ;
            RECT 67.89 1.365 68.09 9.11 ;
            RECT 60.51 1.69 60.71 2.475 ;
            RECT 62.15 1.69 62.35 2.475 ;
            RECT 63.79 1.69 63.99 2.475 ;
            RECT 65.43 1.69 65.63 2.475 ;
            RECT 67.07 1.69 67.27 2.475 ;
            RECT 68.71 1.69 68.91 5.04 ;
            RECT 70.76 1.69 70.96 4.175 ;
            RECT 69.12 2.1 69.32 4.175 ;
            RECT 70.35 2.1 70.55 5.29 ;
            RECT 72.4 2.1 72.6 4.175 ;
            RECT 81.01 2.1 81.21 3.935 ;
            RECT 71.99 1.69 72.19 5.79 ;
            RECT 74.04 1.69 74.24 4.415 ;
            RECT 74.45 4.95 74.65 9.34 ;
            RECT 76.09 4.95 76.29 9.34 ;
            RECT 77.73 4.95 77.93 9.34 ;
            RECT 79.37 4.95 79.57 9.34 ;
            RECT 79.78 1.365 79.98 9.11 ;
            RECT 81.42 1.365 81.62 9.11 ;
            RECT 83.06 1.365 83.26 9.11 ;
            RECT 75.68 1.69 75.88 2.475 ;
            RECT 77.32 1.69 77.52 2.475 ;
            RECT 78.96 1.69 79.16 2.475 ;
            RECT 80.6 1.69 80.8 2.475 ;
            RECT 82.24 1.69 82.44 2.475 ;
            RECT 83.88 1.69 84.08 5.04 ;
            RECT 86.75 1.69 86.95 4.415 ;
            RECT 84.29 2.1 84.49 4.175 ;
            RECT 85.93 2.1 86.13 3.935 ;
            RECT 87.16 2.1 87.36 7.29 ;
            RECT 87.98 1.69 88.18 5.04 ;
            RECT 90.03 1.69 90.23 4.175 ;
            RECT 88.39 2.1 88.59 4.175 ;
            RECT 89.62 2.1 89.82 5.04 ;
            RECT 91.67 2.1 91.87 4.175 ;
            RECT 92.9 1.69 93.1 2.475 ;
            RECT 5.31 2.745 5.51 8.365 ;
            RECT 5.72 2.045 5.92 3.26 ;
            RECT 6.95 1.435 7.15 3.26 ;
            RECT 7.36 2.045 7.56 3.67 ;
            RECT 0.67 6.185 3.67 9.185 ;
            RECT 92.22 9.935 92.6 10.315 ;
        LAYER Metal3 ;
            RECT 10.445 1.735 13.605 1.935 ;
            RECT 10.64 2.145 11.36 2.345 ;
            RECT 12.085 2.145 15.245 2.345 ;
            RECT 12.28 2.555 13 2.755 ;
            RECT 14.545 1.735 19.345 1.935 ;
            RECT 17.005 2.145 24.675 2.345 ;
            RECT 18.645 2.995 91.505 5.995 ;
            RECT 19.465 2.555 23.035 2.755 ;
            RECT 20.695 6.235 52.145 9.235 ;
            RECT 53.495 1.735 55.835 1.935 ;
            RECT 53.69 2.145 54.41 2.345 ;
            RECT 55.135 2.145 66.085 2.345 ;
            RECT 56.775 1.735 59.115 1.935 ;
            RECT 59.235 6.235 68.135 9.235 ;
            RECT 60.465 1.735 67.315 1.935 ;
            RECT 68.665 1.735 71.005 1.935 ;
            RECT 68.86 2.145 69.58 2.345 ;
            RECT 70.305 2.145 81.255 2.345 ;
            RECT 71.945 1.735 74.285 1.935 ;
            RECT 74.405 6.235 83.305 9.235 ;
            RECT 75.635 1.735 82.485 1.935 ;
            RECT 83.835 1.735 86.995 1.935 ;
            RECT 84.245 2.145 86.175 2.345 ;
            RECT 86.9 2.145 87.62 2.345 ;
            RECT 87.935 1.735 90.275 1.935 ;
            RECT 88.13 2.145 88.85 2.345 ;
            RECT 89.575 2.145 91.915 2.345 ;
            RECT 92.64 1.735 93.36 1.935 ;
            RECT 5.265 3.865 5.555 6.865 ;
            RECT 5.675 3.015 7.195 3.215 ;
            RECT 7.1 3.425 7.82 3.625 ;
            RECT 0.67 6.185 3.67 9.185 ;
            RECT 92.22 9.935 92.6 10.315 ;
        LAYER Metal4 ;
            RECT 0.67 0 3.67 9.235 ;
            RECT 3.91 3.815 6.91 11.185 ;
            RECT 18.645 2.945 21.645 11.185 ;
            RECT 7.44 0 7.82 3.675 ;
            RECT 10.64 0 11.02 2.395 ;
            RECT 62.185 6.185 65.185 11.185 ;
            RECT 77.355 6.185 80.355 11.185 ;
            RECT 34.92 0 37.92 9.285 ;
            RECT 12.45 0 12.83 2.805 ;
            RECT 53.86 0 54.24 2.395 ;
            RECT 69.03 0 69.41 2.395 ;
            RECT 85.02 0 85.4 2.395 ;
            RECT 88.3 0 88.68 2.395 ;
            RECT 87.07 0 87.45 2.395 ;
            RECT 92.81 0 93.19 1.985 ;
            RECT 92.22 0 92.6 10.315 ;
    END
END switches
END LIBRARY

