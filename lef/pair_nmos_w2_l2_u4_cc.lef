VERSION 5.8 ; 
MACRO pair_nmos_w2_l2_u4_cc
    CLASS BLOCK  ;
    FOREIGN pair_nmos_w2_l2_u4_cc 0 0 ;
    ORIGIN 0 0 ;
    SIZE 28.15 BY 12 ;
    PIN DA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.32 3.49 25.42 3.77 ; 
        END 
    END DA 
    PIN DB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.32 3.98 25.42 4.26 ; 
        END 
    END DB 
    PIN GA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.32 5.105 25.42 5.385 ; 
        END 
    END GA 
    PIN GB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.32 5.595 25.42 5.875 ; 
        END 
    END GB 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.39 0.89 25.35 1.15 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.05 0.05 28.1 0.31 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 1.39 0.89 1.55 3.29 ; 
            RECT 3.77 0.89 3.93 3.29 ; 
            RECT 8.53 0.89 8.69 3.29 ; 
            RECT 13.29 0.89 13.45 3.29 ; 
            RECT 18.05 0.89 18.21 3.29 ; 
            RECT 22.81 0.89 22.97 3.29 ; 
            RECT 25.19 0.89 25.35 3.29 ; 
            RECT 6.15 1.33 6.31 3.775 ; 
            RECT 6.125 3.485 6.335 3.775 ; 
            RECT 10.91 1.33 11.07 4.265 ; 
            RECT 10.885 3.975 11.095 4.265 ; 
            RECT 15.67 1.33 15.83 4.265 ; 
            RECT 15.645 3.975 15.855 4.265 ; 
            RECT 20.43 1.33 20.59 3.775 ; 
            RECT 20.405 3.485 20.615 3.775 ; 
            RECT 6.15 4.445 6.31 5.39 ; 
            RECT 6.125 5.1 6.335 5.39 ; 
            RECT 10.91 4.445 11.07 5.88 ; 
            RECT 10.885 5.59 11.095 5.88 ; 
            RECT 15.67 4.445 15.83 5.88 ; 
            RECT 15.645 5.59 15.855 5.88 ; 
            RECT 20.43 4.445 20.59 5.39 ; 
            RECT 20.405 5.1 20.615 5.39 ; 
            RECT 1.39 0.89 3.93 1.22 ; 
            RECT 22.81 0.89 25.35 1.22 ; 
            RECT 1.39 6.28 25.35 6.54 ; 
            RECT 1.39 6.28 1.55 8.68 ; 
            RECT 3.77 6.28 3.93 8.68 ; 
            RECT 8.53 6.28 8.69 8.68 ; 
            RECT 13.29 6.28 13.45 8.68 ; 
            RECT 18.05 6.28 18.21 8.68 ; 
            RECT 22.81 6.28 22.97 8.68 ; 
            RECT 25.19 6.28 25.35 8.68 ; 
            RECT 6.15 6.72 6.31 9.655 ; 
            RECT 6.125 9.365 6.335 9.655 ; 
            RECT 10.91 6.72 11.07 9.165 ; 
            RECT 10.885 8.875 11.095 9.165 ; 
            RECT 15.67 6.72 15.83 9.165 ; 
            RECT 15.645 8.875 15.855 9.165 ; 
            RECT 20.43 6.72 20.59 9.655 ; 
            RECT 20.405 9.365 20.615 9.655 ; 
            RECT 6.15 9.835 6.31 11.27 ; 
            RECT 6.125 10.98 6.335 11.27 ; 
            RECT 10.91 9.835 11.07 10.78 ; 
            RECT 10.885 10.49 11.095 10.78 ; 
            RECT 15.67 9.835 15.83 10.78 ; 
            RECT 15.645 10.49 15.855 10.78 ; 
            RECT 20.43 9.835 20.59 11.27 ; 
            RECT 20.405 10.98 20.615 11.27 ; 
            RECT 1.39 6.28 3.93 6.61 ; 
            RECT 22.81 6.28 25.35 6.61 ; 
            RECT 0.73 0.89 1.02 6.54 ; 
            RECT 0.73 0.89 1.39 1.15 ; 
            RECT 0.73 6.28 1.39 6.54 ; 
            RECT 25.72 3.485 26.01 9.165 ; 
            RECT 26.19 3.975 26.48 9.655 ; 
            RECT 26.66 5.1 26.95 10.78 ; 
            RECT 27.13 5.59 27.42 11.27 ; 
            RECT 0.05 11.69 28.1 11.95 ; 
            RECT 0.05 0.31 0.31 11.69 ; 
            RECT 27.84 0.31 28.1 11.69 ; 
        LAYER Metal2 ;
            RECT 1.32 8.88 25.42 9.16 ; 
            RECT 1.32 9.37 25.42 9.65 ; 
            RECT 1.32 10.495 25.42 10.775 ; 
            RECT 1.32 10.985 25.42 11.265 ; 
            RECT 25.42 3.49 26.01 3.77 ; 
            RECT 25.42 8.88 26.01 9.16 ; 
            RECT 25.42 3.98 26.48 4.26 ; 
            RECT 25.42 9.37 26.48 9.65 ; 
            RECT 25.42 5.105 26.95 5.385 ; 
            RECT 25.42 10.495 26.95 10.775 ; 
            RECT 25.42 5.595 27.42 5.875 ; 
            RECT 25.42 10.985 27.42 11.265 ; 
    END 
END pair_nmos_w2_l2_u4_cc 
END LIBRARY 

