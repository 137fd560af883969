VERSION 5.8 ; 
MACRO mim_w10_l10p005
    CLASS BLOCK  ;
    FOREIGN mim_w10_l10p005 0 0 ;
    ORIGIN 0 0 ;
    SIZE 14.23 BY 11.205 ;
    PIN TOP 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 13 5 14.2 6.2 ; 
            LAYER TopMetal1 ;
                RECT 1.8 0.6 11.8 10.605 ; 
        END 
    END TOP 
    PIN BOT 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 0 1.2 11.205 ; 
            LAYER Metal5 ;
                RECT 0 0 12.4 11.205 ; 
        END 
    END BOT 
    PIN TOP 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 13 5 14.2 6.2 ; 
            LAYER TopMetal1 ;
                RECT 1.8 0.6 11.8 10.605 ; 
        END 
    END TOP 
    PIN BOT 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 0 1.2 11.205 ; 
            LAYER Metal5 ;
                RECT 0 0 12.4 11.205 ; 
        END 
    END BOT 
    OBS 
        LAYER TopMetal1 ;
            RECT 11.8 4.78 14.23 6.42 ; 
        LAYER Metal5 ;
            RECT 13 5 14.2 6.2 ; 
    END 
END mim_w10_l10p005 
END LIBRARY 

