VERSION 5.8 ;
DESIGN almsar_seq ;
UNITS DISTANCE MICRONS 2000 ;
DIEAREA ( 0 0 ) ( 40000 40000 ) ;
COMPONENTS 4 ;
    - FILLER_0_0 decap_cell + SOURCE DIST + PLACED ( 17760 18900 ) N ;
    - FILLER_0_8 fill_cell + SOURCE DIST + PLACED ( 21600 18900 ) N ;
    - FILLER_1_0 decap_cell + SOURCE DIST + PLACED ( 17760 26460 ) FS ;
    - output1 inv_cell + PLACED ( 22080 18900 ) N ;
END COMPONENTS
END DESIGN
