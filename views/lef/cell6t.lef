VERSION 5.8 ;
MACRO cell6t
    CLASS BLOCK  ;
    FOREIGN cell6t  ;
    ORIGIN 0 0 ;
    SIZE 6.59 BY 0.905 ;
    OBS
        LAYER li1 ;
            RECT 0 0.365 0.165 0.75 ;
            RECT 6.425 0.155 6.59 0.54 ;
            RECT 0.35 0 1.7 0.165 ;
            RECT 4.89 0.74 6.24 0.905 ;
            RECT 2.34 0 2.67 0.165 ;
            RECT 3.92 0.74 4.25 0.905 ;
            RECT 0.77 0.74 1.78 0.905 ;
            RECT 4.81 0 5.82 0.165 ;
            RECT 0.77 0.345 3.12 0.515 ;
            RECT 3.47 0.39 5.82 0.56 ;
            RECT 2.95 0.345 3.12 0.8 ;
            RECT 3.47 0.105 3.64 0.56 ;
        LAYER met1 ;
            RECT 0.715 0 1.035 0.13 ;
            RECT 5.555 0.775 5.875 0.905 ;
            RECT 2.345 0 2.665 0.13 ;
            RECT 3.925 0.775 4.245 0.905 ;
            RECT 1.115 0.775 1.435 0.905 ;
            RECT 5.155 0 5.475 0.13 ;
            RECT 0 0.335 6.59 0.57 ;
        LAYER met2 ;
            RECT 0.745 0 1.005 0.905 ;
            RECT 5.585 0 5.845 0.905 ;
            RECT 2.375 0 2.635 0.905 ;
            RECT 3.955 0 4.215 0.905 ;
            RECT 1.145 0 1.405 0.905 ;
            RECT 5.185 0 5.445 0.905 ;
    END
END cell6t
END LIBRARY

