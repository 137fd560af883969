VERSION 5.8 ; 
MACRO mim_w20_l30
    CLASS BLOCK  ;
    FOREIGN mim_w20_l30 0 0 ;
    ORIGIN 0 0 ;
    SIZE 24.23 BY 31.2 ;
    PIN TOP 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 23 15 24.2 16.2 ; 
            LAYER TopMetal1 ;
                RECT 1.8 0.6 21.8 30.6 ; 
        END 
    END TOP 
    PIN BOT 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 0 1.2 31.2 ; 
            LAYER Metal5 ;
                RECT 0 0 22.4 31.2 ; 
        END 
    END BOT 
    PIN TOP 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 23 15 24.2 16.2 ; 
            LAYER TopMetal1 ;
                RECT 1.8 0.6 21.8 30.6 ; 
        END 
    END TOP 
    PIN BOT 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 0 1.2 31.2 ; 
            LAYER Metal5 ;
                RECT 0 0 22.4 31.2 ; 
        END 
    END BOT 
    OBS 
        LAYER TopMetal1 ;
            RECT 21.8 14.78 24.23 16.42 ; 
        LAYER Metal5 ;
            RECT 23 15 24.2 16.2 ; 
    END 
END mim_w20_l30 
END LIBRARY 

