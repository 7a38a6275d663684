* Written by python3 -m model.staircase --write-codes benches/include/code_staircase.spice
vd0 dsrc0 0 pwl(
+ 0 0 {1*hold} 0 {1*hold+edge} {vdd} {2*hold} {vdd} {2*hold+edge} 0 {3*hold} 0 {3*hold+edge} {vdd} {4*hold} {vdd}
+ {4*hold+edge} 0 {5*hold} 0 {5*hold+edge} {vdd} {6*hold} {vdd} {6*hold+edge} 0 {7*hold} 0 {7*hold+edge} {vdd} {8*hold} {vdd}
+ {8*hold+edge} 0 {9*hold} 0 {9*hold+edge} {vdd} {10*hold} {vdd} {10*hold+edge} 0 {11*hold} 0 {11*hold+edge} {vdd} {12*hold} {vdd}
+ {12*hold+edge} 0 {13*hold} 0 {13*hold+edge} {vdd} {14*hold} {vdd} {14*hold+edge} 0 {15*hold} 0 {15*hold+edge} {vdd} {16*hold} {vdd}
+ {16*hold+edge} 0 {17*hold} 0 {17*hold+edge} {vdd} {18*hold} {vdd} {18*hold+edge} 0 {19*hold} 0 {19*hold+edge} {vdd} {20*hold} {vdd}
+ {20*hold+edge} 0 {21*hold} 0 {21*hold+edge} {vdd} {22*hold} {vdd} {22*hold+edge} 0 {23*hold} 0 {23*hold+edge} {vdd} {24*hold} {vdd}
+ {24*hold+edge} 0 {25*hold} 0 {25*hold+edge} {vdd} {26*hold} {vdd} {26*hold+edge} 0 {27*hold} 0 {27*hold+edge} {vdd} {28*hold} {vdd}
+ {28*hold+edge} 0 {29*hold} 0 {29*hold+edge} {vdd} {30*hold} {vdd} {30*hold+edge} 0 {31*hold} 0 {31*hold+edge} {vdd} {32*hold} {vdd}
+ {32*hold+edge} 0 {33*hold} 0 {33*hold+edge} {vdd} {34*hold} {vdd} {34*hold+edge} 0 {35*hold} 0 {35*hold+edge} {vdd} {36*hold} {vdd}
+ {36*hold+edge} 0 {37*hold} 0 {37*hold+edge} {vdd} {38*hold} {vdd} {38*hold+edge} 0 {39*hold} 0 {39*hold+edge} {vdd} {40*hold} {vdd}
+ {40*hold+edge} 0 {41*hold} 0 {41*hold+edge} {vdd} {42*hold} {vdd} {42*hold+edge} 0 {43*hold} 0 {43*hold+edge} {vdd} {44*hold} {vdd}
+ {44*hold+edge} 0 {45*hold} 0 {45*hold+edge} {vdd} {46*hold} {vdd} {46*hold+edge} 0 {47*hold} 0 {47*hold+edge} {vdd} {48*hold} {vdd}
+ {48*hold+edge} 0 {49*hold} 0 {49*hold+edge} {vdd} {50*hold} {vdd} {50*hold+edge} 0 {51*hold} 0 {51*hold+edge} {vdd} {52*hold} {vdd}
+ {52*hold+edge} 0 {53*hold} 0 {53*hold+edge} {vdd} {54*hold} {vdd} {54*hold+edge} 0 {55*hold} 0 {55*hold+edge} {vdd} {56*hold} {vdd}
+ {56*hold+edge} 0 {57*hold} 0 {57*hold+edge} {vdd} {58*hold} {vdd} {58*hold+edge} 0 {59*hold} 0 {59*hold+edge} {vdd} {60*hold} {vdd}
+ {60*hold+edge} 0 {61*hold} 0 {61*hold+edge} {vdd} {62*hold} {vdd} {62*hold+edge} 0 {63*hold} 0 {63*hold+edge} {vdd} {64*hold} {vdd}
+ {64*hold+edge} 0 {65*hold} 0 {65*hold+edge} {vdd} {66*hold} {vdd} {66*hold+edge} 0 {67*hold} 0 {67*hold+edge} {vdd} {68*hold} {vdd}
+ {68*hold+edge} 0 {69*hold} 0 {69*hold+edge} {vdd} {70*hold} {vdd} {70*hold+edge} 0 {71*hold} 0 {71*hold+edge} {vdd} {72*hold} {vdd}
+ {72*hold+edge} 0 {73*hold} 0 {73*hold+edge} {vdd} {74*hold} {vdd} {74*hold+edge} 0 {75*hold} 0 {75*hold+edge} {vdd} {76*hold} {vdd}
+ {76*hold+edge} 0 {77*hold} 0 {77*hold+edge} {vdd} {78*hold} {vdd} {78*hold+edge} 0 {79*hold} 0 {79*hold+edge} {vdd} {80*hold} {vdd}
+ {80*hold+edge} 0 {81*hold} 0 {81*hold+edge} {vdd} {82*hold} {vdd} {82*hold+edge} 0 {83*hold} 0 {83*hold+edge} {vdd} {84*hold} {vdd}
+ {84*hold+edge} 0 {85*hold} 0 {85*hold+edge} {vdd} {86*hold} {vdd} {86*hold+edge} 0 {87*hold} 0 {87*hold+edge} {vdd} {88*hold} {vdd}
+ {88*hold+edge} 0 {89*hold} 0 {89*hold+edge} {vdd} {90*hold} {vdd} {90*hold+edge} 0 {91*hold} 0 {91*hold+edge} {vdd} {92*hold} {vdd}
+ {92*hold+edge} 0 {93*hold} 0 {93*hold+edge} {vdd} {94*hold} {vdd} {94*hold+edge} 0 {95*hold} 0 {95*hold+edge} {vdd} {96*hold} {vdd}
+ {96*hold+edge} 0 {97*hold} 0 {97*hold+edge} {vdd} {98*hold} {vdd} {98*hold+edge} 0 {99*hold} 0 {99*hold+edge} {vdd} {100*hold} {vdd}
+ {100*hold+edge} 0 {101*hold} 0 {101*hold+edge} {vdd} {102*hold} {vdd} {102*hold+edge} 0 {103*hold} 0 {103*hold+edge} {vdd} {104*hold} {vdd}
+ {104*hold+edge} 0 {105*hold} 0 {105*hold+edge} {vdd} {106*hold} {vdd} {106*hold+edge} 0 {107*hold} 0 {107*hold+edge} {vdd} {108*hold} {vdd}
+ {108*hold+edge} 0 {109*hold} 0 {109*hold+edge} {vdd} {110*hold} {vdd} {110*hold+edge} 0 {111*hold} 0 {111*hold+edge} {vdd} {112*hold} {vdd}
+ {112*hold+edge} 0 {113*hold} 0 {113*hold+edge} {vdd} {114*hold} {vdd} {114*hold+edge} 0 {115*hold} 0 {115*hold+edge} {vdd} {116*hold} {vdd}
+ {116*hold+edge} 0 {117*hold} 0 {117*hold+edge} {vdd} {118*hold} {vdd} {118*hold+edge} 0 {119*hold} 0 {119*hold+edge} {vdd} {120*hold} {vdd}
+ {120*hold+edge} 0 {121*hold} 0 {121*hold+edge} {vdd} {122*hold} {vdd} {122*hold+edge} 0 {123*hold} 0 {123*hold+edge} {vdd} {124*hold} {vdd}
+ {124*hold+edge} 0 {125*hold} 0 {125*hold+edge} {vdd} {126*hold} {vdd} {126*hold+edge} 0 {127*hold} 0 {127*hold+edge} {vdd} {128*hold} {vdd}
+ {128*hold+edge} 0 {129*hold} 0 {129*hold+edge} {vdd} {130*hold} {vdd} {130*hold+edge} 0 {131*hold} 0 {131*hold+edge} {vdd} {132*hold} {vdd}
+ {132*hold+edge} 0 {133*hold} 0 {133*hold+edge} {vdd} {134*hold} {vdd} {134*hold+edge} 0 {135*hold} 0 {135*hold+edge} {vdd} {136*hold} {vdd}
+ {136*hold+edge} 0 {137*hold} 0 {137*hold+edge} {vdd} {138*hold} {vdd} {138*hold+edge} 0 {139*hold} 0 {139*hold+edge} {vdd} {140*hold} {vdd}
+ {140*hold+edge} 0 {141*hold} 0 {141*hold+edge} {vdd} {142*hold} {vdd} {142*hold+edge} 0 {143*hold} 0 {143*hold+edge} {vdd} {144*hold} {vdd}
+ {144*hold+edge} 0 {145*hold} 0 {145*hold+edge} {vdd} {146*hold} {vdd} {146*hold+edge} 0 {147*hold} 0 {147*hold+edge} {vdd} {148*hold} {vdd}
+ {148*hold+edge} 0 {149*hold} 0 {149*hold+edge} {vdd} {150*hold} {vdd} {150*hold+edge} 0 {151*hold} 0 {151*hold+edge} {vdd} {152*hold} {vdd}
+ {152*hold+edge} 0 {153*hold} 0 {153*hold+edge} {vdd} {154*hold} {vdd} {154*hold+edge} 0 {155*hold} 0 {155*hold+edge} {vdd} {156*hold} {vdd}
+ {156*hold+edge} 0 {157*hold} 0 {157*hold+edge} {vdd} {158*hold} {vdd} {158*hold+edge} 0 {159*hold} 0 {159*hold+edge} {vdd} {160*hold} {vdd}
+ {160*hold+edge} 0 {161*hold} 0 {161*hold+edge} {vdd} {162*hold} {vdd} {162*hold+edge} 0 {163*hold} 0 {163*hold+edge} {vdd} {164*hold} {vdd}
+ {164*hold+edge} 0 {165*hold} 0 {165*hold+edge} {vdd} {166*hold} {vdd} {166*hold+edge} 0 {167*hold} 0 {167*hold+edge} {vdd} {168*hold} {vdd}
+ {168*hold+edge} 0 {169*hold} 0 {169*hold+edge} {vdd} {170*hold} {vdd} {170*hold+edge} 0 {171*hold} 0 {171*hold+edge} {vdd} {172*hold} {vdd}
+ {172*hold+edge} 0 {173*hold} 0 {173*hold+edge} {vdd} {174*hold} {vdd} {174*hold+edge} 0 {175*hold} 0 {175*hold+edge} {vdd} {176*hold} {vdd}
+ {176*hold+edge} 0 {177*hold} 0 {177*hold+edge} {vdd} {178*hold} {vdd} {178*hold+edge} 0 {179*hold} 0 {179*hold+edge} {vdd} {180*hold} {vdd}
+ {180*hold+edge} 0 {181*hold} 0 {181*hold+edge} {vdd} {182*hold} {vdd} {182*hold+edge} 0 {183*hold} 0 {183*hold+edge} {vdd} {184*hold} {vdd}
+ {184*hold+edge} 0 {185*hold} 0 {185*hold+edge} {vdd} {186*hold} {vdd} {186*hold+edge} 0 {187*hold} 0 {187*hold+edge} {vdd} {188*hold} {vdd}
+ {188*hold+edge} 0 {189*hold} 0 {189*hold+edge} {vdd} {190*hold} {vdd} {190*hold+edge} 0 {191*hold} 0 {191*hold+edge} {vdd} {192*hold} {vdd}
+ {192*hold+edge} 0 {193*hold} 0 {193*hold+edge} {vdd} {194*hold} {vdd} {194*hold+edge} 0 {195*hold} 0 {195*hold+edge} {vdd} {196*hold} {vdd}
+ {196*hold+edge} 0 {197*hold} 0 {197*hold+edge} {vdd} {198*hold} {vdd} {198*hold+edge} 0 {199*hold} 0 {199*hold+edge} {vdd} {200*hold} {vdd}
+ {200*hold+edge} 0 {201*hold} 0 {201*hold+edge} {vdd} {202*hold} {vdd} {202*hold+edge} 0 {203*hold} 0 {203*hold+edge} {vdd} {204*hold} {vdd}
+ {204*hold+edge} 0 {205*hold} 0 {205*hold+edge} {vdd} {206*hold} {vdd} {206*hold+edge} 0 {207*hold} 0 {207*hold+edge} {vdd} {208*hold} {vdd}
+ {208*hold+edge} 0 {209*hold} 0 {209*hold+edge} {vdd} {210*hold} {vdd} {210*hold+edge} 0 {211*hold} 0 {211*hold+edge} {vdd} {212*hold} {vdd}
+ {212*hold+edge} 0 {213*hold} 0 {213*hold+edge} {vdd} {214*hold} {vdd} {214*hold+edge} 0 {215*hold} 0 {215*hold+edge} {vdd} {216*hold} {vdd}
+ {216*hold+edge} 0 {217*hold} 0 {217*hold+edge} {vdd} {218*hold} {vdd} {218*hold+edge} 0 {219*hold} 0 {219*hold+edge} {vdd} {220*hold} {vdd}
+ {220*hold+edge} 0 {221*hold} 0 {221*hold+edge} {vdd} {222*hold} {vdd} {222*hold+edge} 0 {223*hold} 0 {223*hold+edge} {vdd} {224*hold} {vdd}
+ {224*hold+edge} 0 {225*hold} 0 {225*hold+edge} {vdd} {226*hold} {vdd} {226*hold+edge} 0 {227*hold} 0 {227*hold+edge} {vdd} {228*hold} {vdd}
+ {228*hold+edge} 0 {229*hold} 0 {229*hold+edge} {vdd} {230*hold} {vdd} {230*hold+edge} 0 {231*hold} 0 {231*hold+edge} {vdd} {232*hold} {vdd}
+ {232*hold+edge} 0 {233*hold} 0 {233*hold+edge} {vdd} {234*hold} {vdd} {234*hold+edge} 0 {235*hold} 0 {235*hold+edge} {vdd} {236*hold} {vdd}
+ {236*hold+edge} 0 {237*hold} 0 {237*hold+edge} {vdd} {238*hold} {vdd} {238*hold+edge} 0 {239*hold} 0 {239*hold+edge} {vdd} {240*hold} {vdd}
+ {240*hold+edge} 0 {241*hold} 0 {241*hold+edge} {vdd} {242*hold} {vdd} {242*hold+edge} 0 {243*hold} 0 {243*hold+edge} {vdd} {244*hold} {vdd}
+ {244*hold+edge} 0 {245*hold} 0 {245*hold+edge} {vdd} {246*hold} {vdd} {246*hold+edge} 0 {247*hold} 0 {247*hold+edge} {vdd} {248*hold} {vdd}
+ {248*hold+edge} 0 {249*hold} 0 {249*hold+edge} {vdd} {250*hold} {vdd} {250*hold+edge} 0 {251*hold} 0 {251*hold+edge} {vdd} {252*hold} {vdd}
+ {252*hold+edge} 0 {253*hold} 0 {253*hold+edge} {vdd} {254*hold} {vdd} {254*hold+edge} 0 {255*hold} 0 {255*hold+edge} {vdd}
+ )
vd1 dsrc1 0 pwl(
+ 0 0 {2*hold} 0 {2*hold+edge} {vdd} {4*hold} {vdd} {4*hold+edge} 0 {6*hold} 0 {6*hold+edge} {vdd} {8*hold} {vdd}
+ {8*hold+edge} 0 {10*hold} 0 {10*hold+edge} {vdd} {12*hold} {vdd} {12*hold+edge} 0 {14*hold} 0 {14*hold+edge} {vdd} {16*hold} {vdd}
+ {16*hold+edge} 0 {18*hold} 0 {18*hold+edge} {vdd} {20*hold} {vdd} {20*hold+edge} 0 {22*hold} 0 {22*hold+edge} {vdd} {24*hold} {vdd}
+ {24*hold+edge} 0 {26*hold} 0 {26*hold+edge} {vdd} {28*hold} {vdd} {28*hold+edge} 0 {30*hold} 0 {30*hold+edge} {vdd} {32*hold} {vdd}
+ {32*hold+edge} 0 {34*hold} 0 {34*hold+edge} {vdd} {36*hold} {vdd} {36*hold+edge} 0 {38*hold} 0 {38*hold+edge} {vdd} {40*hold} {vdd}
+ {40*hold+edge} 0 {42*hold} 0 {42*hold+edge} {vdd} {44*hold} {vdd} {44*hold+edge} 0 {46*hold} 0 {46*hold+edge} {vdd} {48*hold} {vdd}
+ {48*hold+edge} 0 {50*hold} 0 {50*hold+edge} {vdd} {52*hold} {vdd} {52*hold+edge} 0 {54*hold} 0 {54*hold+edge} {vdd} {56*hold} {vdd}
+ {56*hold+edge} 0 {58*hold} 0 {58*hold+edge} {vdd} {60*hold} {vdd} {60*hold+edge} 0 {62*hold} 0 {62*hold+edge} {vdd} {64*hold} {vdd}
+ {64*hold+edge} 0 {66*hold} 0 {66*hold+edge} {vdd} {68*hold} {vdd} {68*hold+edge} 0 {70*hold} 0 {70*hold+edge} {vdd} {72*hold} {vdd}
+ {72*hold+edge} 0 {74*hold} 0 {74*hold+edge} {vdd} {76*hold} {vdd} {76*hold+edge} 0 {78*hold} 0 {78*hold+edge} {vdd} {80*hold} {vdd}
+ {80*hold+edge} 0 {82*hold} 0 {82*hold+edge} {vdd} {84*hold} {vdd} {84*hold+edge} 0 {86*hold} 0 {86*hold+edge} {vdd} {88*hold} {vdd}
+ {88*hold+edge} 0 {90*hold} 0 {90*hold+edge} {vdd} {92*hold} {vdd} {92*hold+edge} 0 {94*hold} 0 {94*hold+edge} {vdd} {96*hold} {vdd}
+ {96*hold+edge} 0 {98*hold} 0 {98*hold+edge} {vdd} {100*hold} {vdd} {100*hold+edge} 0 {102*hold} 0 {102*hold+edge} {vdd} {104*hold} {vdd}
+ {104*hold+edge} 0 {106*hold} 0 {106*hold+edge} {vdd} {108*hold} {vdd} {108*hold+edge} 0 {110*hold} 0 {110*hold+edge} {vdd} {112*hold} {vdd}
+ {112*hold+edge} 0 {114*hold} 0 {114*hold+edge} {vdd} {116*hold} {vdd} {116*hold+edge} 0 {118*hold} 0 {118*hold+edge} {vdd} {120*hold} {vdd}
+ {120*hold+edge} 0 {122*hold} 0 {122*hold+edge} {vdd} {124*hold} {vdd} {124*hold+edge} 0 {126*hold} 0 {126*hold+edge} {vdd} {128*hold} {vdd}
+ {128*hold+edge} 0 {130*hold} 0 {130*hold+edge} {vdd} {132*hold} {vdd} {132*hold+edge} 0 {134*hold} 0 {134*hold+edge} {vdd} {136*hold} {vdd}
+ {136*hold+edge} 0 {138*hold} 0 {138*hold+edge} {vdd} {140*hold} {vdd} {140*hold+edge} 0 {142*hold} 0 {142*hold+edge} {vdd} {144*hold} {vdd}
+ {144*hold+edge} 0 {146*hold} 0 {146*hold+edge} {vdd} {148*hold} {vdd} {148*hold+edge} 0 {150*hold} 0 {150*hold+edge} {vdd} {152*hold} {vdd}
+ {152*hold+edge} 0 {154*hold} 0 {154*hold+edge} {vdd} {156*hold} {vdd} {156*hold+edge} 0 {158*hold} 0 {158*hold+edge} {vdd} {160*hold} {vdd}
+ {160*hold+edge} 0 {162*hold} 0 {162*hold+edge} {vdd} {164*hold} {vdd} {164*hold+edge} 0 {166*hold} 0 {166*hold+edge} {vdd} {168*hold} {vdd}
+ {168*hold+edge} 0 {170*hold} 0 {170*hold+edge} {vdd} {172*hold} {vdd} {172*hold+edge} 0 {174*hold} 0 {174*hold+edge} {vdd} {176*hold} {vdd}
+ {176*hold+edge} 0 {178*hold} 0 {178*hold+edge} {vdd} {180*hold} {vdd} {180*hold+edge} 0 {182*hold} 0 {182*hold+edge} {vdd} {184*hold} {vdd}
+ {184*hold+edge} 0 {186*hold} 0 {186*hold+edge} {vdd} {188*hold} {vdd} {188*hold+edge} 0 {190*hold} 0 {190*hold+edge} {vdd} {192*hold} {vdd}
+ {192*hold+edge} 0 {194*hold} 0 {194*hold+edge} {vdd} {196*hold} {vdd} {196*hold+edge} 0 {198*hold} 0 {198*hold+edge} {vdd} {200*hold} {vdd}
+ {200*hold+edge} 0 {202*hold} 0 {202*hold+edge} {vdd} {204*hold} {vdd} {204*hold+edge} 0 {206*hold} 0 {206*hold+edge} {vdd} {208*hold} {vdd}
+ {208*hold+edge} 0 {210*hold} 0 {210*hold+edge} {vdd} {212*hold} {vdd} {212*hold+edge} 0 {214*hold} 0 {214*hold+edge} {vdd} {216*hold} {vdd}
+ {216*hold+edge} 0 {218*hold} 0 {218*hold+edge} {vdd} {220*hold} {vdd} {220*hold+edge} 0 {222*hold} 0 {222*hold+edge} {vdd} {224*hold} {vdd}
+ {224*hold+edge} 0 {226*hold} 0 {226*hold+edge} {vdd} {228*hold} {vdd} {228*hold+edge} 0 {230*hold} 0 {230*hold+edge} {vdd} {232*hold} {vdd}
+ {232*hold+edge} 0 {234*hold} 0 {234*hold+edge} {vdd} {236*hold} {vdd} {236*hold+edge} 0 {238*hold} 0 {238*hold+edge} {vdd} {240*hold} {vdd}
+ {240*hold+edge} 0 {242*hold} 0 {242*hold+edge} {vdd} {244*hold} {vdd} {244*hold+edge} 0 {246*hold} 0 {246*hold+edge} {vdd} {248*hold} {vdd}
+ {248*hold+edge} 0 {250*hold} 0 {250*hold+edge} {vdd} {252*hold} {vdd} {252*hold+edge} 0 {254*hold} 0 {254*hold+edge} {vdd}
+ )
vd2 dsrc2 0 pwl(
+ 0 0 {4*hold} 0 {4*hold+edge} {vdd} {8*hold} {vdd} {8*hold+edge} 0 {12*hold} 0 {12*hold+edge} {vdd} {16*hold} {vdd}
+ {16*hold+edge} 0 {20*hold} 0 {20*hold+edge} {vdd} {24*hold} {vdd} {24*hold+edge} 0 {28*hold} 0 {28*hold+edge} {vdd} {32*hold} {vdd}
+ {32*hold+edge} 0 {36*hold} 0 {36*hold+edge} {vdd} {40*hold} {vdd} {40*hold+edge} 0 {44*hold} 0 {44*hold+edge} {vdd} {48*hold} {vdd}
+ {48*hold+edge} 0 {52*hold} 0 {52*hold+edge} {vdd} {56*hold} {vdd} {56*hold+edge} 0 {60*hold} 0 {60*hold+edge} {vdd} {64*hold} {vdd}
+ {64*hold+edge} 0 {68*hold} 0 {68*hold+edge} {vdd} {72*hold} {vdd} {72*hold+edge} 0 {76*hold} 0 {76*hold+edge} {vdd} {80*hold} {vdd}
+ {80*hold+edge} 0 {84*hold} 0 {84*hold+edge} {vdd} {88*hold} {vdd} {88*hold+edge} 0 {92*hold} 0 {92*hold+edge} {vdd} {96*hold} {vdd}
+ {96*hold+edge} 0 {100*hold} 0 {100*hold+edge} {vdd} {104*hold} {vdd} {104*hold+edge} 0 {108*hold} 0 {108*hold+edge} {vdd} {112*hold} {vdd}
+ {112*hold+edge} 0 {116*hold} 0 {116*hold+edge} {vdd} {120*hold} {vdd} {120*hold+edge} 0 {124*hold} 0 {124*hold+edge} {vdd} {128*hold} {vdd}
+ {128*hold+edge} 0 {132*hold} 0 {132*hold+edge} {vdd} {136*hold} {vdd} {136*hold+edge} 0 {140*hold} 0 {140*hold+edge} {vdd} {144*hold} {vdd}
+ {144*hold+edge} 0 {148*hold} 0 {148*hold+edge} {vdd} {152*hold} {vdd} {152*hold+edge} 0 {156*hold} 0 {156*hold+edge} {vdd} {160*hold} {vdd}
+ {160*hold+edge} 0 {164*hold} 0 {164*hold+edge} {vdd} {168*hold} {vdd} {168*hold+edge} 0 {172*hold} 0 {172*hold+edge} {vdd} {176*hold} {vdd}
+ {176*hold+edge} 0 {180*hold} 0 {180*hold+edge} {vdd} {184*hold} {vdd} {184*hold+edge} 0 {188*hold} 0 {188*hold+edge} {vdd} {192*hold} {vdd}
+ {192*hold+edge} 0 {196*hold} 0 {196*hold+edge} {vdd} {200*hold} {vdd} {200*hold+edge} 0 {204*hold} 0 {204*hold+edge} {vdd} {208*hold} {vdd}
+ {208*hold+edge} 0 {212*hold} 0 {212*hold+edge} {vdd} {216*hold} {vdd} {216*hold+edge} 0 {220*hold} 0 {220*hold+edge} {vdd} {224*hold} {vdd}
+ {224*hold+edge} 0 {228*hold} 0 {228*hold+edge} {vdd} {232*hold} {vdd} {232*hold+edge} 0 {236*hold} 0 {236*hold+edge} {vdd} {240*hold} {vdd}
+ {240*hold+edge} 0 {244*hold} 0 {244*hold+edge} {vdd} {248*hold} {vdd} {248*hold+edge} 0 {252*hold} 0 {252*hold+edge} {vdd}
+ )
vd3 dsrc3 0 pwl(
+ 0 0 {8*hold} 0 {8*hold+edge} {vdd} {16*hold} {vdd} {16*hold+edge} 0 {24*hold} 0 {24*hold+edge} {vdd} {32*hold} {vdd}
+ {32*hold+edge} 0 {40*hold} 0 {40*hold+edge} {vdd} {48*hold} {vdd} {48*hold+edge} 0 {56*hold} 0 {56*hold+edge} {vdd} {64*hold} {vdd}
+ {64*hold+edge} 0 {72*hold} 0 {72*hold+edge} {vdd} {80*hold} {vdd} {80*hold+edge} 0 {88*hold} 0 {88*hold+edge} {vdd} {96*hold} {vdd}
+ {96*hold+edge} 0 {104*hold} 0 {104*hold+edge} {vdd} {112*hold} {vdd} {112*hold+edge} 0 {120*hold} 0 {120*hold+edge} {vdd} {128*hold} {vdd}
+ {128*hold+edge} 0 {136*hold} 0 {136*hold+edge} {vdd} {144*hold} {vdd} {144*hold+edge} 0 {152*hold} 0 {152*hold+edge} {vdd} {160*hold} {vdd}
+ {160*hold+edge} 0 {168*hold} 0 {168*hold+edge} {vdd} {176*hold} {vdd} {176*hold+edge} 0 {184*hold} 0 {184*hold+edge} {vdd} {192*hold} {vdd}
+ {192*hold+edge} 0 {200*hold} 0 {200*hold+edge} {vdd} {208*hold} {vdd} {208*hold+edge} 0 {216*hold} 0 {216*hold+edge} {vdd} {224*hold} {vdd}
+ {224*hold+edge} 0 {232*hold} 0 {232*hold+edge} {vdd} {240*hold} {vdd} {240*hold+edge} 0 {248*hold} 0 {248*hold+edge} {vdd}
+ )
vd4 dsrc4 0 pwl(
+ 0 0 {16*hold} 0 {16*hold+edge} {vdd}
+ )
vd5 dsrc5 0 pwl(
+ 0 0 {32*hold} 0 {32*hold+edge} {vdd}
+ )
vd6 dsrc6 0 pwl(
+ 0 0 {48*hold} 0 {48*hold+edge} {vdd}
+ )
vd7 dsrc7 0 pwl(
+ 0 0 {64*hold} 0 {64*hold+edge} {vdd}
+ )
vd8 dsrc8 0 pwl(
+ 0 0 {80*hold} 0 {80*hold+edge} {vdd}
+ )
vd9 dsrc9 0 pwl(
+ 0 0 {96*hold} 0 {96*hold+edge} {vdd}
+ )
vd10 dsrc10 0 pwl(
+ 0 0 {112*hold} 0 {112*hold+edge} {vdd}
+ )
vd11 dsrc11 0 pwl(
+ 0 0 {128*hold} 0 {128*hold+edge} {vdd}
+ )
vd12 dsrc12 0 pwl(
+ 0 0 {144*hold} 0 {144*hold+edge} {vdd}
+ )
vd13 dsrc13 0 pwl(
+ 0 0 {160*hold} 0 {160*hold+edge} {vdd}
+ )
vd14 dsrc14 0 pwl(
+ 0 0 {176*hold} 0 {176*hold+edge} {vdd}
+ )
vd15 dsrc15 0 pwl(
+ 0 0 {192*hold} 0 {192*hold+edge} {vdd}
+ )
vd16 dsrc16 0 pwl(
+ 0 0 {208*hold} 0 {208*hold+edge} {vdd}
+ )
vd17 dsrc17 0 pwl(
+ 0 0 {224*hold} 0 {224*hold+edge} {vdd}
+ )
vd18 dsrc18 0 pwl(
+ 0 0 {240*hold} 0 {240*hold+edge} {vdd}
+ )
