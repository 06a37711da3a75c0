# Datasheet test abstract of ideal_pad, written by hand: 80 sites of sg13g2_ioSite, which only the kit's LEF defines
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ideal_pad
  CLASS PAD OUTPUT ;
  ORIGIN 0 0 ;
  FOREIGN ideal_pad 0 0 ;
  SIZE 80 BY 180 ;
  SYMMETRY X Y R90 ;
  SITE sg13g2_ioSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 39.5 179 40.5 180 ;
    END
  END A
  PIN IOVDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 66 80 91.5 ;
    END
  END IOVDD
  PIN PAD
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 10 10 70 70 ;
    END
  END PAD
  PIN VB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 20 179 21 180 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 160 80 178 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 121 80 146.5 ;
    END
  END VSS
END ideal_pad

END LIBRARY
