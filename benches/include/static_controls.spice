* DECODED CONTROL LEVELS
* The sweep steps these with alter between operating points.
vd18 dsrc18 0 0
vd17 dsrc17 0 0
vd16 dsrc16 0 0
vd15 dsrc15 0 0
vd14 dsrc14 0 0
vd13 dsrc13 0 0
vd12 dsrc12 0 0
vd11 dsrc11 0 0
vd10 dsrc10 0 0
vd9 dsrc9 0 0
vd8 dsrc8 0 0
vd7 dsrc7 0 0
vd6 dsrc6 0 0
vd5 dsrc5 0 0
vd4 dsrc4 0 0
vd3 dsrc3 0 0
vd2 dsrc2 0 0
vd1 dsrc1 0 0
vd0 dsrc0 0 0
