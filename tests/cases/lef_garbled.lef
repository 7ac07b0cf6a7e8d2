# Garbled macro
VERSION 5.7 ;
MACRO por
  CLASS BLOCK ;
  SIZE 20.000 BY
  PIN vdd
END
