* OTIS test input, written for the tests (not a kit file): a made-up
* model card of the fixture kit (tests/cases/kit).  It holds two models
* with a few BSIM-CMG flags so that the card reader has something to
* read; its parameter values describe no real device, and no test
* simulates with it.
.model nmos_rvt bsimcmg_va type = 1
+ igcmod = 1 igbmod = 0 gidlmod = 1 iimod = 0
.model pmos_rvt bsimcmg_va type = -1
+ igcmod = 0 igbmod = 0 gidlmod = 0 iimod = 0
