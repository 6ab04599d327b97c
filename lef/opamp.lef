# opamp: written by echpole build from echpole/src/views/lef.rs; do not edit
# sized from signoff/opamp.limits.toml for CL 1 pF and a UGF limit of 20 MHz
VERSION 5.8 ; 
MACRO opamp
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 248.225 BY 61.680 ;
    PIN VINP 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 24.320 1.000 24.610 ; 
        END 
    END VINP 
    PIN VINN 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 23.620 1.000 23.910 ; 
        END 
    END VINN 
    PIN VOUT 
        DIRECTION OUTPUT TRISTATE ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 247.225 28.520 248.225 28.810 ; 
        END 
    END VOUT 
    PIN EN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 29.220 1.000 29.510 ; 
        END 
    END EN 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 60.680 248.225 61.680 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 0.000 248.225 1.000 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.000 0.000 248.225 61.680 ; 
        LAYER Metal2 ;
            RECT 0.000 3.100 248.225 61.325 ; 
        LAYER Metal3 ;
            RECT 0.920 3.155 244.730 58.640 ; 
        LAYER Metal4 ;
            RECT 74.285 7.330 75.395 22.125 ; 
        LAYER Metal5 ;
            RECT 42.245 7.330 75.395 22.620 ; 
        LAYER TopMetal1 ;
            RECT 42.245 7.330 74.605 22.620 ; 
    END 
END opamp 
END LIBRARY 

