# the run of gc_long_metal2.def broken 2.00 um before GC and bridged on Metal3:
# while Metal2 is etched, its 78.00 um piece is not connected to MN1
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN gc_layer_jump ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 86400 11340 ) ;

ROW ROW_0 CoreSite 0 0 N DO 180 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 0 3780 FS DO 180 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 0 7560 N DO 180 BY 1 STEP 480 0 ;

COMPONENTS 1 ;
  - slice alder_slice2f0_1 + PLACED ( 78240 0 ) N ;
END COMPONENTS

PINS 1 ;
  - GC + NET GC + DIRECTION INPUT + USE SIGNAL
    + LAYER Metal2 ( -450 -100 ) ( 100 100 ) + PLACED ( 705 1785 ) N ;
END PINS

NETS 1 ;
  - GC ( PIN GC ) ( slice GC ) + USE SIGNAL
    + ROUTED Metal2 ( 705 1785 ) ( 78705 * ) Via2_XX
      NEW Metal3 ( 78705 1785 ) ( 79905 * ) Via2_XX
      NEW Metal2 ( 79905 1785 ) ( 80705 * ) Via1_XX ;
END NETS

END DESIGN
