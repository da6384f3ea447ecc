VERSION 5.8 ;
MACRO sense_amp
    CLASS BLOCK  ;
    FOREIGN sense_amp  ;
    ORIGIN 0 0 ;
    SIZE 27.32 BY 15.52 ;
    PIN bl
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 9.4 8.805 9.73 14.885 ;
        END
    END bl
    PIN blb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 17.59 8.805 17.92 14.885 ;
        END
    END blb
    PIN doutb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 13.18 8.805 13.51 14.885 ;
        END
    END doutb
    PIN dout
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 13.81 8.805 14.14 14.885 ;
        END
    END dout
    PIN pre_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 11.29 8.805 11.62 14.885 ;
        END
    END pre_b
    PIN sae
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 10.66 8.805 10.99 14.885 ;
        END
    END sae
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0 8.17 27.32 8.65 ;
        END
    END vss
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0 15.04 27.32 15.52 ;
        END
    END vdd
    OBS
        LAYER li1 ;
            RECT 9.42 8.425 13.44 8.595 ;
            RECT 9.42 15.095 13.44 15.265 ;
            RECT 9.46 9.245 9.63 10.595 ;
            RECT 9.94 9.245 10.11 10.595 ;
            RECT 9.7 10.88 9.87 11.22 ;
            RECT 9.46 13.025 9.63 14.035 ;
            RECT 9.94 13.025 10.11 14.035 ;
            RECT 9.7 12.43 9.87 12.77 ;
            RECT 10.5 13.025 10.67 14.035 ;
            RECT 10.98 13.025 11.15 14.035 ;
            RECT 11.46 13.025 11.63 14.035 ;
            RECT 10.74 12.43 10.91 12.77 ;
            RECT 11.22 12.43 11.39 12.77 ;
            RECT 12.02 9.245 12.19 10.595 ;
            RECT 12.5 9.245 12.67 10.595 ;
            RECT 12.26 10.88 12.43 11.22 ;
            RECT 12.02 13.025 12.19 14.035 ;
            RECT 12.5 13.025 12.67 14.035 ;
            RECT 12.26 12.43 12.43 12.77 ;
            RECT 13.88 8.425 17.9 8.595 ;
            RECT 13.88 15.095 17.9 15.265 ;
            RECT 17.69 9.245 17.86 10.595 ;
            RECT 17.21 9.245 17.38 10.595 ;
            RECT 17.45 10.88 17.62 11.22 ;
            RECT 17.69 13.025 17.86 14.035 ;
            RECT 17.21 13.025 17.38 14.035 ;
            RECT 17.45 12.43 17.62 12.77 ;
            RECT 16.65 13.025 16.82 14.035 ;
            RECT 16.17 13.025 16.34 14.035 ;
            RECT 15.69 13.025 15.86 14.035 ;
            RECT 16.41 12.43 16.58 12.77 ;
            RECT 15.93 12.43 16.1 12.77 ;
            RECT 15.13 9.245 15.3 10.595 ;
            RECT 14.65 9.245 14.82 10.595 ;
            RECT 14.89 10.88 15.06 11.22 ;
            RECT 15.13 13.025 15.3 14.035 ;
            RECT 14.65 13.025 14.82 14.035 ;
            RECT 14.89 12.43 15.06 12.77 ;
            RECT 11.655 0.205 11.825 1.555 ;
            RECT 12.295 0.205 12.465 1.555 ;
            RECT 12.935 0.205 13.105 1.555 ;
            RECT 13.575 0.205 13.745 1.555 ;
            RECT 14.215 0.205 14.385 1.555 ;
            RECT 14.855 0.205 15.025 1.555 ;
            RECT 15.495 0.205 15.665 1.555 ;
            RECT 11.975 1.84 12.145 2.18 ;
            RECT 12.615 1.84 12.785 2.18 ;
            RECT 13.255 1.84 13.425 2.18 ;
            RECT 13.895 1.84 14.065 2.18 ;
            RECT 14.535 1.84 14.705 2.18 ;
            RECT 15.175 1.84 15.345 2.18 ;
            RECT 11.655 1.84 12.145 2.09 ;
            RECT 11.655 0.205 11.825 2.09 ;
            RECT 15.175 1.84 15.665 2.09 ;
            RECT 15.495 0.205 15.665 2.09 ;
            RECT 9.98 0.795 11.74 0.965 ;
            RECT 15.58 0.795 17.34 0.965 ;
            RECT 11.655 3.715 11.825 5.065 ;
            RECT 12.295 3.715 12.465 5.065 ;
            RECT 12.935 3.715 13.105 5.065 ;
            RECT 13.575 3.715 13.745 5.065 ;
            RECT 14.215 3.715 14.385 5.065 ;
            RECT 14.855 3.715 15.025 5.065 ;
            RECT 15.495 3.715 15.665 5.065 ;
            RECT 11.975 3.09 12.145 3.43 ;
            RECT 12.615 3.09 12.785 3.43 ;
            RECT 13.255 3.09 13.425 3.43 ;
            RECT 13.895 3.09 14.065 3.43 ;
            RECT 14.535 3.09 14.705 3.43 ;
            RECT 15.175 3.09 15.345 3.43 ;
            RECT 11.655 3.18 12.145 3.43 ;
            RECT 11.655 3.18 11.825 5.065 ;
            RECT 15.175 3.18 15.665 3.43 ;
            RECT 15.495 3.18 15.665 5.065 ;
            RECT 9.98 4.305 11.74 4.475 ;
            RECT 15.58 4.305 17.34 4.475 ;
        LAYER met1 ;
            RECT 9.415 9.245 9.675 10.595 ;
            RECT 9.895 9.245 10.155 10.595 ;
            RECT 9.415 13.025 9.675 14.035 ;
            RECT 9.895 13.025 10.155 14.035 ;
            RECT 9.415 8.81 9.675 10.595 ;
            RECT 9.895 8.41 10.155 10.595 ;
            RECT 9.415 13.025 9.675 14.44 ;
            RECT 9.895 13.025 10.155 14.88 ;
            RECT 9.655 10.9 9.915 11.505 ;
            RECT 10.455 13.025 10.715 14.035 ;
            RECT 10.935 13.025 11.195 14.035 ;
            RECT 11.415 13.025 11.675 14.035 ;
            RECT 10.455 13.025 10.715 14.88 ;
            RECT 10.935 13.025 11.195 15.28 ;
            RECT 11.415 13.025 11.675 14.88 ;
            RECT 10.695 11.705 10.955 12.75 ;
            RECT 11.175 12.145 11.435 12.75 ;
            RECT 11.975 9.245 12.235 10.595 ;
            RECT 12.455 9.245 12.715 10.595 ;
            RECT 11.975 13.025 12.235 14.035 ;
            RECT 12.455 13.025 12.715 14.035 ;
            RECT 11.975 8.81 12.235 10.595 ;
            RECT 12.455 8.41 12.715 10.595 ;
            RECT 11.975 13.025 12.235 14.44 ;
            RECT 12.455 13.025 12.715 15.28 ;
            RECT 12.215 10.9 12.475 11.505 ;
            RECT 17.645 9.245 17.905 10.595 ;
            RECT 17.165 9.245 17.425 10.595 ;
            RECT 17.645 13.025 17.905 14.035 ;
            RECT 17.165 13.025 17.425 14.035 ;
            RECT 17.645 8.81 17.905 10.595 ;
            RECT 17.165 8.41 17.425 10.595 ;
            RECT 17.645 13.025 17.905 14.44 ;
            RECT 17.165 13.025 17.425 14.88 ;
            RECT 17.405 10.9 17.665 11.505 ;
            RECT 16.605 13.025 16.865 14.035 ;
            RECT 16.125 13.025 16.385 14.035 ;
            RECT 15.645 13.025 15.905 14.035 ;
            RECT 16.605 13.025 16.865 14.88 ;
            RECT 16.125 13.025 16.385 15.28 ;
            RECT 15.645 13.025 15.905 14.88 ;
            RECT 16.365 11.705 16.625 12.75 ;
            RECT 15.885 12.145 16.145 12.75 ;
            RECT 15.085 9.245 15.345 10.595 ;
            RECT 14.605 9.245 14.865 10.595 ;
            RECT 15.085 13.025 15.345 14.035 ;
            RECT 14.605 13.025 14.865 14.035 ;
            RECT 15.085 8.81 15.345 10.595 ;
            RECT 14.605 8.41 14.865 10.595 ;
            RECT 15.085 13.025 15.345 14.44 ;
            RECT 14.605 13.025 14.865 15.28 ;
            RECT 14.845 10.9 15.105 11.505 ;
            RECT 11.61 0.205 11.87 1.555 ;
            RECT 12.25 0.205 12.51 1.555 ;
            RECT 12.89 0.205 13.15 1.555 ;
            RECT 13.53 0.205 13.79 1.555 ;
            RECT 14.17 0.205 14.43 1.555 ;
            RECT 14.81 0.205 15.07 1.555 ;
            RECT 15.45 0.205 15.71 1.555 ;
            RECT 12.57 1.845 12.83 2.165 ;
            RECT 13.21 1.845 13.47 2.565 ;
            RECT 13.85 1.845 14.11 2.565 ;
            RECT 14.49 1.845 14.75 2.165 ;
            RECT 9.98 0.735 10.27 1.025 ;
            RECT 17.05 0.735 17.34 1.025 ;
            RECT 11.61 3.715 11.87 5.065 ;
            RECT 12.25 3.715 12.51 5.065 ;
            RECT 12.89 3.715 13.15 5.065 ;
            RECT 13.53 3.715 13.79 5.065 ;
            RECT 14.17 3.715 14.43 5.065 ;
            RECT 14.81 3.715 15.07 5.065 ;
            RECT 15.45 3.715 15.71 5.065 ;
            RECT 12.57 3.105 12.83 3.425 ;
            RECT 13.21 2.705 13.47 3.425 ;
            RECT 13.85 2.705 14.11 3.425 ;
            RECT 14.49 3.105 14.75 3.425 ;
            RECT 9.98 4.245 10.27 4.535 ;
            RECT 17.05 4.245 17.34 4.535 ;
            RECT 11.21 2.245 11.47 3.425 ;
            RECT 15.85 1.845 16.11 3.025 ;
            RECT 10.81 0.435 11.07 4.435 ;
            RECT 16.25 0.835 16.51 4.835 ;
            RECT 10.41 1.235 10.67 4.035 ;
            RECT 16.65 1.235 16.91 4.035 ;
            RECT 10.81 4.115 11.07 5.93 ;
            RECT 15.85 2.705 16.11 5.93 ;
            RECT 11.21 3.105 11.47 7.53 ;
            RECT 16.25 4.515 16.51 7.53 ;
            RECT 10.41 3.715 10.67 6.73 ;
            RECT 16.65 3.715 16.91 6.73 ;
            RECT 9.98 0.735 10.27 8.65 ;
            RECT 17.05 0.735 17.34 8.65 ;
        LAYER met2 ;
            RECT 11.92 8.83 13.53 9.11 ;
            RECT 9.36 8.83 10.38 9.11 ;
            RECT 11.9 11.205 12.53 11.485 ;
            RECT 9.6 11.205 11.01 11.485 ;
            RECT 10.64 11.725 11.64 12.005 ;
            RECT 11.12 12.165 12.9 12.445 ;
            RECT 9.36 14.14 9.75 14.42 ;
            RECT 11.92 14.14 13.53 14.42 ;
            RECT 9.84 14.58 12.27 14.86 ;
            RECT 13.79 8.83 15.4 9.11 ;
            RECT 16.94 8.83 17.96 9.11 ;
            RECT 14.79 11.205 15.42 11.485 ;
            RECT 16.31 11.205 17.72 11.485 ;
            RECT 15.68 11.725 16.68 12.005 ;
            RECT 14.42 12.165 16.2 12.445 ;
            RECT 17.57 14.14 17.96 14.42 ;
            RECT 13.79 14.14 15.4 14.42 ;
            RECT 15.05 14.58 17.48 14.86 ;
            RECT 12.54 1.875 16.14 2.135 ;
            RECT 11.18 2.275 14.78 2.535 ;
            RECT 10.38 1.265 16.94 1.525 ;
            RECT 11.58 0.865 16.54 1.125 ;
            RECT 10.78 0.465 15.74 0.725 ;
            RECT 11.18 3.135 14.78 3.395 ;
            RECT 12.54 2.735 16.14 2.995 ;
            RECT 10.38 3.745 16.94 4.005 ;
            RECT 10.78 4.145 15.74 4.405 ;
            RECT 11.58 4.545 16.54 4.805 ;
            RECT 10.755 5.63 16.165 5.91 ;
            RECT 10.01 6.43 17.31 6.71 ;
            RECT 11.155 7.23 16.565 7.51 ;
        LAYER met3 ;
            RECT 11.92 8.17 12.25 15.52 ;
            RECT 12.55 8.805 12.88 14.885 ;
            RECT 10.03 8.17 10.36 15.52 ;
            RECT 15.7 8.805 16.03 14.885 ;
            RECT 15.07 8.17 15.4 15.52 ;
            RECT 14.44 8.805 14.77 14.885 ;
            RECT 16.33 8.805 16.66 14.885 ;
            RECT 16.96 8.17 17.29 15.52 ;
            RECT 11.92 5.605 12.25 8.57 ;
            RECT 10.03 6.405 10.36 8.57 ;
            RECT 16.96 6.405 17.29 8.57 ;
            RECT 15.07 7.205 15.4 8.57 ;
        LAYER met4 ;
            RECT 10.03 9.085 17.29 9.415 ;
            RECT 11.29 9.985 16.03 10.315 ;
            RECT 11.92 10.885 14.77 11.215 ;
            RECT 10.66 11.785 16.66 12.115 ;
            RECT 12.55 12.685 15.4 13.015 ;
    END
END sense_amp
END LIBRARY

