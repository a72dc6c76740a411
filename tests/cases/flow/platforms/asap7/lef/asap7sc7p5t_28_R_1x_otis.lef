# OTIS test input, written for the tests (not a kit file): a made-up LEF
# of flavour R for tests/liberty.test (otis::kit::area): one cell with a
# SIZE, one with none, one with two, one with a SIZE that is not a
# number.
VERSION 5.6 ;
MACRO DFFHQNx1_ASAP7_75t_R
  CLASS CORE ;
  SIZE 2.16 BY 0.27 ;
END DFFHQNx1_ASAP7_75t_R
MACRO DFFHQNx2_ASAP7_75t_R
  CLASS CORE ;
END DFFHQNx2_ASAP7_75t_R
MACRO DFFHQNx3_ASAP7_75t_R
  CLASS CORE ;
  SIZE 1.0 BY 0.27 ;
  SIZE 1.2 BY 0.27 ;
END DFFHQNx3_ASAP7_75t_R
MACRO DFFHQx4_ASAP7_75t_R
  CLASS CORE ;
  SIZE wide BY 0.27 ;
END DFFHQx4_ASAP7_75t_R
END LIBRARY
