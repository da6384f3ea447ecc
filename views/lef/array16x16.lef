VERSION 5.8 ;
MACRO array16x16
    CLASS BLOCK  ;
    FOREIGN array16x16  ;
    ORIGIN 0 0 ;
    SIZE 130.14 BY 26.685 ;
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.185 0.74 129.955 1 ;
                RECT 0.185 11.035 129.955 11.295 ;
                RECT 0.185 21.33 129.955 21.59 ;
        END
    END vss
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.185 1.15 129.955 1.41 ;
                RECT 0.185 11.445 129.955 11.705 ;
                RECT 0.185 21.74 129.955 22 ;
        END
    END vdd
    PIN wl0
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.04 3.39 0.54 3.625 ;
        END
    END wl0
    PIN wl1
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.04 4.295 0.54 4.53 ;
        END
    END wl1
    PIN wl2
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.04 5.2 0.54 5.435 ;
        END
    END wl2
    PIN wl3
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.04 6.105 0.54 6.34 ;
        END
    END wl3
    PIN wl4
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.04 7.01 0.54 7.245 ;
        END
    END wl4
    PIN wl5
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.04 7.915 0.54 8.15 ;
        END
    END wl5
    PIN wl6
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.04 8.82 0.54 9.055 ;
        END
    END wl6
    PIN wl7
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.04 9.725 0.54 9.96 ;
        END
    END wl7
    PIN wl8
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.04 12.78 0.54 13.015 ;
        END
    END wl8
    PIN wl9
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.04 13.685 0.54 13.92 ;
        END
    END wl9
    PIN wl10
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.04 14.59 0.54 14.825 ;
        END
    END wl10
    PIN wl11
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.04 15.495 0.54 15.73 ;
        END
    END wl11
    PIN wl12
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.04 16.4 0.54 16.635 ;
        END
    END wl12
    PIN wl13
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.04 17.305 0.54 17.54 ;
        END
    END wl13
    PIN wl14
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.04 18.21 0.54 18.445 ;
        END
    END wl14
    PIN wl15
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.04 19.115 0.54 19.35 ;
        END
    END wl15
    PIN rwl0
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.04 23.075 0.54 23.31 ;
        END
    END rwl0
    PIN rwl1
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.04 23.98 0.54 24.215 ;
        END
    END rwl1
    PIN rwl2
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.04 24.885 0.54 25.12 ;
        END
    END rwl2
    PIN rwl3
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.04 25.79 0.54 26.025 ;
        END
    END rwl3
    PIN bl0
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 12.36 0 12.62 0.5 ;
        END
    END bl0
    PIN blb0
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 8.24 0 8.5 0.5 ;
        END
    END blb0
    PIN bl1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 15.07 0 15.33 0.5 ;
        END
    END bl1
    PIN blb1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 19.19 0 19.45 0.5 ;
        END
    END blb1
    PIN bl2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 26.02 0 26.28 0.5 ;
        END
    END bl2
    PIN blb2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 21.9 0 22.16 0.5 ;
        END
    END blb2
    PIN bl3
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 28.73 0 28.99 0.5 ;
        END
    END bl3
    PIN blb3
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 32.85 0 33.11 0.5 ;
        END
    END blb3
    PIN bl4
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 39.68 0 39.94 0.5 ;
        END
    END bl4
    PIN blb4
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 35.56 0 35.82 0.5 ;
        END
    END blb4
    PIN bl5
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 42.39 0 42.65 0.5 ;
        END
    END bl5
    PIN blb5
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 46.51 0 46.77 0.5 ;
        END
    END blb5
    PIN bl6
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 53.34 0 53.6 0.5 ;
        END
    END bl6
    PIN blb6
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 49.22 0 49.48 0.5 ;
        END
    END blb6
    PIN bl7
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 56.05 0 56.31 0.5 ;
        END
    END bl7
    PIN blb7
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 60.17 0 60.43 0.5 ;
        END
    END blb7
    PIN bl8
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 67 0 67.26 0.5 ;
        END
    END bl8
    PIN blb8
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 62.88 0 63.14 0.5 ;
        END
    END blb8
    PIN bl9
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 69.71 0 69.97 0.5 ;
        END
    END bl9
    PIN blb9
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 73.83 0 74.09 0.5 ;
        END
    END blb9
    PIN bl10
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 80.66 0 80.92 0.5 ;
        END
    END bl10
    PIN blb10
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 76.54 0 76.8 0.5 ;
        END
    END blb10
    PIN bl11
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 83.37 0 83.63 0.5 ;
        END
    END bl11
    PIN blb11
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 87.49 0 87.75 0.5 ;
        END
    END blb11
    PIN bl12
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 94.32 0 94.58 0.5 ;
        END
    END bl12
    PIN blb12
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 90.2 0 90.46 0.5 ;
        END
    END blb12
    PIN bl13
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 97.03 0 97.29 0.5 ;
        END
    END bl13
    PIN blb13
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 101.15 0 101.41 0.5 ;
        END
    END blb13
    PIN bl14
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 107.98 0 108.24 0.5 ;
        END
    END bl14
    PIN blb14
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 103.86 0 104.12 0.5 ;
        END
    END blb14
    PIN bl15
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 110.69 0 110.95 0.5 ;
        END
    END bl15
    PIN blb15
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 114.81 0 115.07 0.5 ;
        END
    END blb15
    PIN rbl
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 121.64 0 121.9 0.5 ;
        END
    END rbl
    OBS
        LAYER met1 ;
            RECT 0.04 2.02 130.1 26.49 ;
        LAYER li1 ;
            RECT 0.02 0.785 130.12 26.525 ;
        LAYER met2 ;
            RECT 1.01 0 129.13 26.52 ;
    END
END array16x16
END LIBRARY

