# Excerpt in the form of the kit's standard-cell technology LEF, for the wiring tests
VERSION 5.8 ;

PROPERTYDEFINITIONS
  LAYER contactLimit INTEGER ;
END PROPERTYDEFINITIONS

LAYER GatPoly
  TYPE MASTERSLICE ;
END GatPoly

LAYER Cont
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.3 ;
END Cont

LAYER Metal1
  TYPE	ROUTING ;
  WIDTH 0.2 ;
  DCCURRENTDENSITY AVERAGE 1 ;
END Metal1

LAYER Via1
  TYPE	CUT ;
  WIDTH 0.2 ;
  DCCURRENTDENSITY AVERAGE 0.4 ;
END Via1

LAYER Metal2
  TYPE	ROUTING ;
  WIDTH 0.2 ;
  DCCURRENTDENSITY AVERAGE 2 ;
END Metal2

LAYER Via2
  TYPE	CUT ;
  WIDTH 0.2 ;
  DCCURRENTDENSITY AVERAGE 0.4 ;
END Via2

LAYER Metal3
  TYPE	ROUTING ;
  WIDTH 0.2 ;
  DCCURRENTDENSITY AVERAGE 2 ;
END Metal3

LAYER Via3
  TYPE	CUT ;
  WIDTH 0.2 ;
  DCCURRENTDENSITY AVERAGE 0.4 ;
END Via3

LAYER Metal4
  TYPE	ROUTING ;
  WIDTH 0.2 ;
  DCCURRENTDENSITY AVERAGE 2 ; #mA/um
END Metal4

LAYER Via4
  TYPE	CUT ;
  WIDTH 0.2 ;
  DCCURRENTDENSITY AVERAGE 0.4 ;
END Via4

LAYER Metal5
  TYPE	ROUTING ;
  WIDTH 0.2 ;
  DCCURRENTDENSITY AVERAGE 2 ;
END Metal5

LAYER TopVia1
  TYPE	CUT ;
  WIDTH 0.2 ;
  DCCURRENTDENSITY AVERAGE 1.4 ;
END TopVia1

LAYER TopMetal1
  TYPE	ROUTING ;
  WIDTH 0.2 ;
  DCCURRENTDENSITY AVERAGE 15 ;
END TopMetal1

LAYER TopVia2
  TYPE	CUT ;
  WIDTH 0.2 ;
  DCCURRENTDENSITY AVERAGE 10 ;
END TopVia2

LAYER TopMetal2
  TYPE	ROUTING ;
  WIDTH 0.2 ;
  DCCURRENTDENSITY AVERAGE 16 ;
END TopMetal2

VIA Via1_XX DEFAULT
  LAYER Metal1 ;
    RECT -0.1 -0.1 0.1 0.1 ;
  LAYER Via1 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal2 ;
    RECT -0.1 -0.1 0.1 0.1 ;
END Via1_XX

END LIBRARY
