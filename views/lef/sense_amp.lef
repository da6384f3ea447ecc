VERSION 5.8 ;
MACRO sense_amp
    CLASS BLOCK  ;
    FOREIGN sense_amp  ;
    ORIGIN 0 0 ;
    SIZE 27.32 BY 14.73 ;
    PIN bl
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 10.03 8.015 10.36 14.095 ;
        END
    END bl
    PIN blb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 16.96 8.015 17.29 14.095 ;
        END
    END blb
    PIN doutb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 13.18 8.015 13.51 14.095 ;
        END
    END doutb
    PIN dout
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 13.81 8.015 14.14 14.095 ;
        END
    END dout
    PIN pre_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 11.29 8.015 11.62 14.095 ;
        END
    END pre_b
    PIN sae
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 9.4 8.015 9.73 14.095 ;
        END
    END sae
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0 7.38 27.32 7.86 ;
        END
    END vss
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0 14.25 27.32 14.73 ;
        END
    END vdd
    OBS
        LAYER li1 ;
            RECT 9.42 7.635 13.44 7.805 ;
            RECT 9.42 14.305 13.44 14.475 ;
            RECT 9.46 8.455 9.63 9.805 ;
            RECT 9.94 8.455 10.11 9.805 ;
            RECT 10.42 8.455 10.59 9.805 ;
            RECT 9.7 10.09 9.87 10.43 ;
            RECT 10.18 10.09 10.35 10.43 ;
            RECT 9.46 12.235 9.63 13.245 ;
            RECT 9.94 12.235 10.11 13.245 ;
            RECT 10.42 12.235 10.59 13.245 ;
            RECT 9.7 11.64 9.87 11.98 ;
            RECT 10.18 11.64 10.35 11.98 ;
            RECT 10.98 12.235 11.15 13.245 ;
            RECT 11.46 12.235 11.63 13.245 ;
            RECT 11.94 12.235 12.11 13.245 ;
            RECT 11.22 11.64 11.39 11.98 ;
            RECT 11.7 11.64 11.87 11.98 ;
            RECT 12.5 8.455 12.67 9.805 ;
            RECT 12.98 8.455 13.15 9.805 ;
            RECT 12.74 10.09 12.91 10.43 ;
            RECT 12.5 12.235 12.67 13.245 ;
            RECT 12.98 12.235 13.15 13.245 ;
            RECT 12.74 11.64 12.91 11.98 ;
            RECT 13.88 7.635 17.9 7.805 ;
            RECT 13.88 14.305 17.9 14.475 ;
            RECT 17.69 8.455 17.86 9.805 ;
            RECT 17.21 8.455 17.38 9.805 ;
            RECT 16.73 8.455 16.9 9.805 ;
            RECT 17.45 10.09 17.62 10.43 ;
            RECT 16.97 10.09 17.14 10.43 ;
            RECT 17.69 12.235 17.86 13.245 ;
            RECT 17.21 12.235 17.38 13.245 ;
            RECT 16.73 12.235 16.9 13.245 ;
            RECT 17.45 11.64 17.62 11.98 ;
            RECT 16.97 11.64 17.14 11.98 ;
            RECT 16.17 12.235 16.34 13.245 ;
            RECT 15.69 12.235 15.86 13.245 ;
            RECT 15.21 12.235 15.38 13.245 ;
            RECT 15.93 11.64 16.1 11.98 ;
            RECT 15.45 11.64 15.62 11.98 ;
            RECT 14.65 8.455 14.82 9.805 ;
            RECT 14.17 8.455 14.34 9.805 ;
            RECT 14.41 10.09 14.58 10.43 ;
            RECT 14.65 12.235 14.82 13.245 ;
            RECT 14.17 12.235 14.34 13.245 ;
            RECT 14.41 11.64 14.58 11.98 ;
            RECT 11.655 0.45 11.825 1.12 ;
            RECT 12.295 0.45 12.465 1.12 ;
            RECT 12.935 0.45 13.105 1.12 ;
            RECT 13.575 0.45 13.745 1.12 ;
            RECT 14.215 0.45 14.385 1.12 ;
            RECT 14.855 0.45 15.025 1.12 ;
            RECT 15.495 0.45 15.665 1.12 ;
            RECT 11.975 1.445 12.145 1.785 ;
            RECT 12.615 1.445 12.785 1.785 ;
            RECT 13.255 1.445 13.425 1.785 ;
            RECT 13.895 1.445 14.065 1.785 ;
            RECT 14.535 1.445 14.705 1.785 ;
            RECT 15.175 1.445 15.345 1.785 ;
            RECT 11.655 1.445 12.145 1.695 ;
            RECT 11.655 0.335 11.825 1.695 ;
            RECT 15.175 1.445 15.665 1.695 ;
            RECT 15.495 0.335 15.665 1.695 ;
            RECT 9.98 0.7 11.74 0.87 ;
            RECT 15.58 0.7 17.34 0.87 ;
            RECT 11.655 3.36 11.825 4.03 ;
            RECT 12.295 3.36 12.465 4.03 ;
            RECT 12.935 3.36 13.105 4.03 ;
            RECT 13.575 3.36 13.745 4.03 ;
            RECT 14.215 3.36 14.385 4.03 ;
            RECT 14.855 3.36 15.025 4.03 ;
            RECT 15.495 3.36 15.665 4.03 ;
            RECT 11.975 2.695 12.145 3.035 ;
            RECT 12.615 2.695 12.785 3.035 ;
            RECT 13.255 2.695 13.425 3.035 ;
            RECT 13.895 2.695 14.065 3.035 ;
            RECT 14.535 2.695 14.705 3.035 ;
            RECT 15.175 2.695 15.345 3.035 ;
            RECT 11.655 2.785 12.145 3.035 ;
            RECT 11.655 2.785 11.825 4.145 ;
            RECT 15.175 2.785 15.665 3.035 ;
            RECT 15.495 2.785 15.665 4.145 ;
            RECT 9.98 3.61 11.74 3.78 ;
            RECT 15.58 3.61 17.34 3.78 ;
        LAYER met1 ;
            RECT 9.415 8.455 9.675 9.805 ;
            RECT 9.895 8.455 10.155 9.805 ;
            RECT 10.375 8.455 10.635 9.805 ;
            RECT 9.415 12.235 9.675 13.245 ;
            RECT 9.895 12.235 10.155 13.245 ;
            RECT 10.375 12.235 10.635 13.245 ;
            RECT 9.415 8.02 9.675 9.805 ;
            RECT 9.895 7.62 10.155 9.805 ;
            RECT 10.375 8.02 10.635 9.805 ;
            RECT 9.415 12.235 9.675 13.65 ;
            RECT 9.895 12.235 10.155 14.09 ;
            RECT 10.375 12.235 10.635 13.65 ;
            RECT 9.655 10.11 9.915 10.715 ;
            RECT 10.135 10.11 10.395 10.715 ;
            RECT 10.935 12.235 11.195 13.245 ;
            RECT 11.415 12.235 11.675 13.245 ;
            RECT 11.895 12.235 12.155 13.245 ;
            RECT 10.935 12.235 11.195 14.09 ;
            RECT 11.415 12.235 11.675 14.49 ;
            RECT 11.895 12.235 12.155 14.09 ;
            RECT 11.175 10.915 11.435 11.96 ;
            RECT 11.655 11.355 11.915 11.96 ;
            RECT 12.455 8.455 12.715 9.805 ;
            RECT 12.935 8.455 13.195 9.805 ;
            RECT 12.455 12.235 12.715 13.245 ;
            RECT 12.935 12.235 13.195 13.245 ;
            RECT 12.455 8.02 12.715 9.805 ;
            RECT 12.935 7.62 13.195 9.805 ;
            RECT 12.455 12.235 12.715 13.65 ;
            RECT 12.935 12.235 13.195 14.49 ;
            RECT 12.695 10.11 12.955 10.715 ;
            RECT 17.645 8.455 17.905 9.805 ;
            RECT 17.165 8.455 17.425 9.805 ;
            RECT 16.685 8.455 16.945 9.805 ;
            RECT 17.645 12.235 17.905 13.245 ;
            RECT 17.165 12.235 17.425 13.245 ;
            RECT 16.685 12.235 16.945 13.245 ;
            RECT 17.645 8.02 17.905 9.805 ;
            RECT 17.165 7.62 17.425 9.805 ;
            RECT 16.685 8.02 16.945 9.805 ;
            RECT 17.645 12.235 17.905 13.65 ;
            RECT 17.165 12.235 17.425 14.09 ;
            RECT 16.685 12.235 16.945 13.65 ;
            RECT 17.405 10.11 17.665 10.715 ;
            RECT 16.925 10.11 17.185 10.715 ;
            RECT 16.125 12.235 16.385 13.245 ;
            RECT 15.645 12.235 15.905 13.245 ;
            RECT 15.165 12.235 15.425 13.245 ;
            RECT 16.125 12.235 16.385 14.09 ;
            RECT 15.645 12.235 15.905 14.49 ;
            RECT 15.165 12.235 15.425 14.09 ;
            RECT 15.885 10.915 16.145 11.96 ;
            RECT 15.405 11.355 15.665 11.96 ;
            RECT 14.605 8.455 14.865 9.805 ;
            RECT 14.125 8.455 14.385 9.805 ;
            RECT 14.605 12.235 14.865 13.245 ;
            RECT 14.125 12.235 14.385 13.245 ;
            RECT 14.605 8.02 14.865 9.805 ;
            RECT 14.125 7.62 14.385 9.805 ;
            RECT 14.605 12.235 14.865 13.65 ;
            RECT 14.125 12.235 14.385 14.49 ;
            RECT 14.365 10.11 14.625 10.715 ;
            RECT 11.61 0 11.87 1.12 ;
            RECT 12.25 0 12.51 1.12 ;
            RECT 12.89 0 13.15 1.12 ;
            RECT 13.53 0 13.79 1.12 ;
            RECT 14.17 0 14.43 1.12 ;
            RECT 14.81 0 15.07 1.12 ;
            RECT 15.45 0 15.71 1.12 ;
            RECT 12.57 1.45 12.83 1.77 ;
            RECT 13.21 1.45 13.47 2.17 ;
            RECT 13.85 1.45 14.11 2.17 ;
            RECT 14.49 1.45 14.75 1.77 ;
            RECT 9.98 0.64 10.27 0.93 ;
            RECT 17.05 0.64 17.34 0.93 ;
            RECT 11.61 3.36 11.87 4.48 ;
            RECT 12.25 3.36 12.51 4.48 ;
            RECT 12.89 3.36 13.15 4.48 ;
            RECT 13.53 3.36 13.79 4.48 ;
            RECT 14.17 3.36 14.43 4.48 ;
            RECT 14.81 3.36 15.07 4.48 ;
            RECT 15.45 3.36 15.71 4.48 ;
            RECT 12.57 2.71 12.83 3.03 ;
            RECT 13.21 2.31 13.47 3.03 ;
            RECT 13.85 2.31 14.11 3.03 ;
            RECT 14.49 2.71 14.75 3.03 ;
            RECT 9.98 3.55 10.27 3.84 ;
            RECT 17.05 3.55 17.34 3.84 ;
            RECT 11.21 1.85 11.47 3.03 ;
            RECT 15.85 1.45 16.11 2.63 ;
            RECT 10.81 0 11.07 4.08 ;
            RECT 16.25 0.4 16.51 4.48 ;
            RECT 10.41 0.8 10.67 3.68 ;
            RECT 16.65 0.8 16.91 3.68 ;
            RECT 10.81 3.76 11.07 5.14 ;
            RECT 15.85 2.31 16.11 5.14 ;
            RECT 11.21 2.71 11.47 6.74 ;
            RECT 16.25 4.16 16.51 6.74 ;
            RECT 10.41 3.36 10.67 5.94 ;
            RECT 16.65 3.36 16.91 5.94 ;
            RECT 9.98 0.64 10.27 7.86 ;
            RECT 17.05 0.64 17.34 7.86 ;
        LAYER met2 ;
            RECT 12.4 8.04 13.53 8.32 ;
            RECT 9.36 8.04 11.01 8.32 ;
            RECT 11.9 10.415 13.01 10.695 ;
            RECT 9.38 10.415 10.45 10.695 ;
            RECT 11.12 10.935 11.64 11.215 ;
            RECT 11.6 11.375 12.9 11.655 ;
            RECT 9.36 13.35 10.69 13.63 ;
            RECT 12.4 13.35 13.53 13.63 ;
            RECT 9.84 13.79 12.27 14.07 ;
            RECT 13.79 8.04 14.92 8.32 ;
            RECT 16.31 8.04 17.96 8.32 ;
            RECT 14.31 10.415 15.42 10.695 ;
            RECT 16.87 10.415 17.94 10.695 ;
            RECT 15.68 10.935 16.2 11.215 ;
            RECT 14.42 11.375 15.72 11.655 ;
            RECT 16.63 13.35 17.96 13.63 ;
            RECT 13.79 13.35 14.92 13.63 ;
            RECT 15.05 13.79 17.48 14.07 ;
            RECT 12.54 1.48 16.14 1.74 ;
            RECT 11.18 1.88 14.78 2.14 ;
            RECT 10.38 0.83 16.94 1.09 ;
            RECT 11.58 0.43 16.54 0.69 ;
            RECT 10.78 0.03 15.74 0.29 ;
            RECT 11.18 2.74 14.78 3 ;
            RECT 12.54 2.34 16.14 2.6 ;
            RECT 10.38 3.39 16.94 3.65 ;
            RECT 10.78 3.79 15.74 4.05 ;
            RECT 11.58 4.19 16.54 4.45 ;
            RECT 10.755 4.84 16.165 5.12 ;
            RECT 10.355 5.64 16.965 5.92 ;
            RECT 11.155 6.44 16.565 6.72 ;
        LAYER met3 ;
            RECT 11.92 7.38 12.25 14.73 ;
            RECT 12.55 8.015 12.88 14.095 ;
            RECT 10.66 7.38 10.99 14.73 ;
            RECT 15.7 8.015 16.03 14.095 ;
            RECT 15.07 7.38 15.4 14.73 ;
            RECT 14.44 8.015 14.77 14.095 ;
            RECT 17.59 8.015 17.92 14.095 ;
            RECT 16.33 7.38 16.66 14.73 ;
            RECT 11.92 4.815 12.25 7.78 ;
            RECT 10.66 5.615 10.99 7.78 ;
            RECT 16.33 5.615 16.66 7.78 ;
            RECT 15.07 6.415 15.4 7.78 ;
        LAYER met4 ;
            RECT 10.66 8.295 16.66 8.625 ;
            RECT 11.29 9.195 16.03 9.525 ;
            RECT 11.92 10.095 14.77 10.425 ;
            RECT 9.4 10.995 17.92 11.325 ;
            RECT 12.55 11.895 15.4 12.225 ;
    END
END sense_amp
END LIBRARY

