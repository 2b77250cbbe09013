# GC reaches MN1 over 80.00 um of 0.20 um Metal2: 16.04 um2 with the wire ends on
# 0.0195 um2 of gate, a ratio of 823 against the kit's Metal2 ANTENNACUMAREARATIO
# of 200, which 19.5 um would reach. The run is horizontal, against Metal2's
# preferred direction, to keep the die at three rows; the check ignores direction.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN gc_long_metal2 ;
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
    + ROUTED Metal2 ( 705 1785 ) ( 80705 * ) Via1_XX ;
END NETS

END DESIGN
