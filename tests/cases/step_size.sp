* ustrip step-size study: dfrtp_4 CLK to Q at 5 ps input slew, 0.5 and 50 fF
* Compares the largest step of the delay runs, and a 1 ps grid of forced time
* points under a 20 ps largest step, with a 0.05 ps largest step. Run from the
* project's root after `ustrip extract-cells` as `ngspice -b tests/cases/step_size.sp`;
* the models are the kit's under the default PDK_ROOT, /opt/pdk.
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "build/extracted/sky130_fd_sc_hd__dfrtp_4.spice"
.option temp=25 tnom=25 gmin=1e-15
.param tc=13n ramp=8.33p cl=0.5f gstep=1p
vdd p 0 1.8
vclk clk 0 pwl(0 0 'tc' 0 'tc+ramp' 1.8)
vd d 0 1.8
vr rb 0 pwl(0 1.8 1n 1.8 1.05n 0 2n 0 2.05n 1.8)
x1 clk d rb 0 0 p p q sky130_fd_sc_hd__dfrtp_4
c1 q 0 'cl'
vgrid grid 0 pwl(
+ 'tc+0*gstep' 0 'tc+1*gstep' 1 'tc+2*gstep' 0 'tc+3*gstep' 1 'tc+4*gstep' 0 'tc+5*gstep' 1 'tc+6*gstep' 0 'tc+7*gstep' 1
+ 'tc+8*gstep' 0 'tc+9*gstep' 1 'tc+10*gstep' 0 'tc+11*gstep' 1 'tc+12*gstep' 0 'tc+13*gstep' 1 'tc+14*gstep' 0 'tc+15*gstep' 1
+ 'tc+16*gstep' 0 'tc+17*gstep' 1 'tc+18*gstep' 0 'tc+19*gstep' 1 'tc+20*gstep' 0 'tc+21*gstep' 1 'tc+22*gstep' 0 'tc+23*gstep' 1
+ 'tc+24*gstep' 0 'tc+25*gstep' 1 'tc+26*gstep' 0 'tc+27*gstep' 1 'tc+28*gstep' 0 'tc+29*gstep' 1 'tc+30*gstep' 0 'tc+31*gstep' 1
+ 'tc+32*gstep' 0 'tc+33*gstep' 1 'tc+34*gstep' 0 'tc+35*gstep' 1 'tc+36*gstep' 0 'tc+37*gstep' 1 'tc+38*gstep' 0 'tc+39*gstep' 1
+ 'tc+40*gstep' 0 'tc+41*gstep' 1 'tc+42*gstep' 0 'tc+43*gstep' 1 'tc+44*gstep' 0 'tc+45*gstep' 1 'tc+46*gstep' 0 'tc+47*gstep' 1
+ 'tc+48*gstep' 0 'tc+49*gstep' 1 'tc+50*gstep' 0 'tc+51*gstep' 1 'tc+52*gstep' 0 'tc+53*gstep' 1 'tc+54*gstep' 0 'tc+55*gstep' 1
+ 'tc+56*gstep' 0 'tc+57*gstep' 1 'tc+58*gstep' 0 'tc+59*gstep' 1 'tc+60*gstep' 0 'tc+61*gstep' 1 'tc+62*gstep' 0 'tc+63*gstep' 1
+ 'tc+64*gstep' 0 'tc+65*gstep' 1 'tc+66*gstep' 0 'tc+67*gstep' 1 'tc+68*gstep' 0 'tc+69*gstep' 1 'tc+70*gstep' 0 'tc+71*gstep' 1
+ 'tc+72*gstep' 0 'tc+73*gstep' 1 'tc+74*gstep' 0 'tc+75*gstep' 1 'tc+76*gstep' 0 'tc+77*gstep' 1 'tc+78*gstep' 0 'tc+79*gstep' 1
+ 'tc+80*gstep' 0 'tc+81*gstep' 1 'tc+82*gstep' 0 'tc+83*gstep' 1 'tc+84*gstep' 0 'tc+85*gstep' 1 'tc+86*gstep' 0 'tc+87*gstep' 1
+ 'tc+88*gstep' 0 'tc+89*gstep' 1 'tc+90*gstep' 0 'tc+91*gstep' 1 'tc+92*gstep' 0 'tc+93*gstep' 1 'tc+94*gstep' 0 'tc+95*gstep' 1
+ 'tc+96*gstep' 0 'tc+97*gstep' 1 'tc+98*gstep' 0 'tc+99*gstep' 1 'tc+100*gstep' 0 'tc+101*gstep' 1 'tc+102*gstep' 0 'tc+103*gstep' 1
+ 'tc+104*gstep' 0 'tc+105*gstep' 1 'tc+106*gstep' 0 'tc+107*gstep' 1 'tc+108*gstep' 0 'tc+109*gstep' 1 'tc+110*gstep' 0 'tc+111*gstep' 1
+ 'tc+112*gstep' 0 'tc+113*gstep' 1 'tc+114*gstep' 0 'tc+115*gstep' 1 'tc+116*gstep' 0 'tc+117*gstep' 1 'tc+118*gstep' 0 'tc+119*gstep' 1
+ 'tc+120*gstep' 0 'tc+121*gstep' 1 'tc+122*gstep' 0 'tc+123*gstep' 1 'tc+124*gstep' 0 'tc+125*gstep' 1 'tc+126*gstep' 0 'tc+127*gstep' 1
+ 'tc+128*gstep' 0 'tc+129*gstep' 1 'tc+130*gstep' 0 'tc+131*gstep' 1 'tc+132*gstep' 0 'tc+133*gstep' 1 'tc+134*gstep' 0 'tc+135*gstep' 1
+ 'tc+136*gstep' 0 'tc+137*gstep' 1 'tc+138*gstep' 0 'tc+139*gstep' 1 'tc+140*gstep' 0 'tc+141*gstep' 1 'tc+142*gstep' 0 'tc+143*gstep' 1
+ 'tc+144*gstep' 0 'tc+145*gstep' 1 'tc+146*gstep' 0 'tc+147*gstep' 1 'tc+148*gstep' 0 'tc+149*gstep' 1 'tc+150*gstep' 0 'tc+151*gstep' 1
+ 'tc+152*gstep' 0 'tc+153*gstep' 1 'tc+154*gstep' 0 'tc+155*gstep' 1 'tc+156*gstep' 0 'tc+157*gstep' 1 'tc+158*gstep' 0 'tc+159*gstep' 1
+ 'tc+160*gstep' 0 'tc+161*gstep' 1 'tc+162*gstep' 0 'tc+163*gstep' 1 'tc+164*gstep' 0 'tc+165*gstep' 1 'tc+166*gstep' 0 'tc+167*gstep' 1
+ 'tc+168*gstep' 0 'tc+169*gstep' 1 'tc+170*gstep' 0 'tc+171*gstep' 1 'tc+172*gstep' 0 'tc+173*gstep' 1 'tc+174*gstep' 0 'tc+175*gstep' 1
+ 'tc+176*gstep' 0 'tc+177*gstep' 1 'tc+178*gstep' 0 'tc+179*gstep' 1 'tc+180*gstep' 0 'tc+181*gstep' 1 'tc+182*gstep' 0 'tc+183*gstep' 1
+ 'tc+184*gstep' 0 'tc+185*gstep' 1 'tc+186*gstep' 0 'tc+187*gstep' 1 'tc+188*gstep' 0 'tc+189*gstep' 1 'tc+190*gstep' 0 'tc+191*gstep' 1
+ 'tc+192*gstep' 0 'tc+193*gstep' 1 'tc+194*gstep' 0 'tc+195*gstep' 1 'tc+196*gstep' 0 'tc+197*gstep' 1 'tc+198*gstep' 0 'tc+199*gstep' 1
+ 'tc+200*gstep' 0 'tc+201*gstep' 1 'tc+202*gstep' 0 'tc+203*gstep' 1 'tc+204*gstep' 0 'tc+205*gstep' 1 'tc+206*gstep' 0 'tc+207*gstep' 1
+ 'tc+208*gstep' 0 'tc+209*gstep' 1 'tc+210*gstep' 0 'tc+211*gstep' 1 'tc+212*gstep' 0 'tc+213*gstep' 1 'tc+214*gstep' 0 'tc+215*gstep' 1
+ 'tc+216*gstep' 0 'tc+217*gstep' 1 'tc+218*gstep' 0 'tc+219*gstep' 1 'tc+220*gstep' 0 'tc+221*gstep' 1 'tc+222*gstep' 0 'tc+223*gstep' 1
+ 'tc+224*gstep' 0 'tc+225*gstep' 1 'tc+226*gstep' 0 'tc+227*gstep' 1 'tc+228*gstep' 0 'tc+229*gstep' 1 'tc+230*gstep' 0 'tc+231*gstep' 1
+ 'tc+232*gstep' 0 'tc+233*gstep' 1 'tc+234*gstep' 0 'tc+235*gstep' 1 'tc+236*gstep' 0 'tc+237*gstep' 1 'tc+238*gstep' 0 'tc+239*gstep' 1
+ 'tc+240*gstep' 0 'tc+241*gstep' 1 'tc+242*gstep' 0 'tc+243*gstep' 1 'tc+244*gstep' 0 'tc+245*gstep' 1 'tc+246*gstep' 0 'tc+247*gstep' 1
+ 'tc+248*gstep' 0 'tc+249*gstep' 1 'tc+250*gstep' 0 'tc+251*gstep' 1 'tc+252*gstep' 0 'tc+253*gstep' 1 'tc+254*gstep' 0 'tc+255*gstep' 1
+ 'tc+256*gstep' 0 'tc+257*gstep' 1 'tc+258*gstep' 0 'tc+259*gstep' 1 'tc+260*gstep' 0 'tc+261*gstep' 1 'tc+262*gstep' 0 'tc+263*gstep' 1
+ 'tc+264*gstep' 0 'tc+265*gstep' 1 'tc+266*gstep' 0 'tc+267*gstep' 1 'tc+268*gstep' 0 'tc+269*gstep' 1 'tc+270*gstep' 0 'tc+271*gstep' 1
+ 'tc+272*gstep' 0 'tc+273*gstep' 1 'tc+274*gstep' 0 'tc+275*gstep' 1 'tc+276*gstep' 0 'tc+277*gstep' 1 'tc+278*gstep' 0 'tc+279*gstep' 1
+ 'tc+280*gstep' 0 'tc+281*gstep' 1 'tc+282*gstep' 0 'tc+283*gstep' 1 'tc+284*gstep' 0 'tc+285*gstep' 1 'tc+286*gstep' 0 'tc+287*gstep' 1
+ 'tc+288*gstep' 0 'tc+289*gstep' 1 'tc+290*gstep' 0 'tc+291*gstep' 1 'tc+292*gstep' 0 'tc+293*gstep' 1 'tc+294*gstep' 0 'tc+295*gstep' 1
+ 'tc+296*gstep' 0 'tc+297*gstep' 1 'tc+298*gstep' 0 'tc+299*gstep' 1 'tc+300*gstep' 0 'tc+301*gstep' 1 'tc+302*gstep' 0 'tc+303*gstep' 1
+ 'tc+304*gstep' 0 'tc+305*gstep' 1 'tc+306*gstep' 0 'tc+307*gstep' 1 'tc+308*gstep' 0 'tc+309*gstep' 1 'tc+310*gstep' 0 'tc+311*gstep' 1
+ 'tc+312*gstep' 0 'tc+313*gstep' 1 'tc+314*gstep' 0 'tc+315*gstep' 1 'tc+316*gstep' 0 'tc+317*gstep' 1 'tc+318*gstep' 0 'tc+319*gstep' 1
+ 'tc+320*gstep' 0 'tc+321*gstep' 1 'tc+322*gstep' 0 'tc+323*gstep' 1 'tc+324*gstep' 0 'tc+325*gstep' 1 'tc+326*gstep' 0 'tc+327*gstep' 1
+ 'tc+328*gstep' 0 'tc+329*gstep' 1 'tc+330*gstep' 0 'tc+331*gstep' 1 'tc+332*gstep' 0 'tc+333*gstep' 1 'tc+334*gstep' 0 'tc+335*gstep' 1
+ 'tc+336*gstep' 0 'tc+337*gstep' 1 'tc+338*gstep' 0 'tc+339*gstep' 1 'tc+340*gstep' 0 'tc+341*gstep' 1 'tc+342*gstep' 0 'tc+343*gstep' 1
+ 'tc+344*gstep' 0 'tc+345*gstep' 1 'tc+346*gstep' 0 'tc+347*gstep' 1 'tc+348*gstep' 0 'tc+349*gstep' 1 'tc+350*gstep' 0 'tc+351*gstep' 1
+ 'tc+352*gstep' 0 'tc+353*gstep' 1 'tc+354*gstep' 0 'tc+355*gstep' 1 'tc+356*gstep' 0 'tc+357*gstep' 1 'tc+358*gstep' 0 'tc+359*gstep' 1
+ 'tc+360*gstep' 0 'tc+361*gstep' 1 'tc+362*gstep' 0 'tc+363*gstep' 1 'tc+364*gstep' 0 'tc+365*gstep' 1 'tc+366*gstep' 0 'tc+367*gstep' 1
+ 'tc+368*gstep' 0 'tc+369*gstep' 1 'tc+370*gstep' 0 'tc+371*gstep' 1 'tc+372*gstep' 0 'tc+373*gstep' 1 'tc+374*gstep' 0 'tc+375*gstep' 1
+ 'tc+376*gstep' 0 'tc+377*gstep' 1 'tc+378*gstep' 0 'tc+379*gstep' 1 'tc+380*gstep' 0 'tc+381*gstep' 1 'tc+382*gstep' 0 'tc+383*gstep' 1
+ 'tc+384*gstep' 0 'tc+385*gstep' 1 'tc+386*gstep' 0 'tc+387*gstep' 1 'tc+388*gstep' 0 'tc+389*gstep' 1 'tc+390*gstep' 0 'tc+391*gstep' 1
+ 'tc+392*gstep' 0 'tc+393*gstep' 1 'tc+394*gstep' 0 'tc+395*gstep' 1 'tc+396*gstep' 0 'tc+397*gstep' 1 'tc+398*gstep' 0 'tc+399*gstep' 1
+ 'tc+400*gstep' 0 'tc+401*gstep' 1 'tc+402*gstep' 0 'tc+403*gstep' 1 'tc+404*gstep' 0 'tc+405*gstep' 1 'tc+406*gstep' 0 'tc+407*gstep' 1
+ 'tc+408*gstep' 0 'tc+409*gstep' 1 'tc+410*gstep' 0 'tc+411*gstep' 1 'tc+412*gstep' 0 'tc+413*gstep' 1 'tc+414*gstep' 0 'tc+415*gstep' 1
+ 'tc+416*gstep' 0 'tc+417*gstep' 1 'tc+418*gstep' 0 'tc+419*gstep' 1 'tc+420*gstep' 0 'tc+421*gstep' 1 'tc+422*gstep' 0 'tc+423*gstep' 1
+ 'tc+424*gstep' 0 'tc+425*gstep' 1 'tc+426*gstep' 0 'tc+427*gstep' 1 'tc+428*gstep' 0 'tc+429*gstep' 1 'tc+430*gstep' 0 'tc+431*gstep' 1
+ 'tc+432*gstep' 0 'tc+433*gstep' 1 'tc+434*gstep' 0 'tc+435*gstep' 1 'tc+436*gstep' 0 'tc+437*gstep' 1 'tc+438*gstep' 0 'tc+439*gstep' 1
+ 'tc+440*gstep' 0 'tc+441*gstep' 1 'tc+442*gstep' 0 'tc+443*gstep' 1 'tc+444*gstep' 0 'tc+445*gstep' 1 'tc+446*gstep' 0 'tc+447*gstep' 1
+ 'tc+448*gstep' 0 'tc+449*gstep' 1 'tc+450*gstep' 0 'tc+451*gstep' 1 'tc+452*gstep' 0 'tc+453*gstep' 1 'tc+454*gstep' 0 'tc+455*gstep' 1
+ 'tc+456*gstep' 0 'tc+457*gstep' 1 'tc+458*gstep' 0 'tc+459*gstep' 1 'tc+460*gstep' 0 'tc+461*gstep' 1 'tc+462*gstep' 0 'tc+463*gstep' 1
+ 'tc+464*gstep' 0 'tc+465*gstep' 1 'tc+466*gstep' 0 'tc+467*gstep' 1 'tc+468*gstep' 0 'tc+469*gstep' 1 'tc+470*gstep' 0 'tc+471*gstep' 1
+ 'tc+472*gstep' 0 'tc+473*gstep' 1 'tc+474*gstep' 0 'tc+475*gstep' 1 'tc+476*gstep' 0 'tc+477*gstep' 1 'tc+478*gstep' 0 'tc+479*gstep' 1
+ 'tc+480*gstep' 0 'tc+481*gstep' 1 'tc+482*gstep' 0 'tc+483*gstep' 1 'tc+484*gstep' 0 'tc+485*gstep' 1 'tc+486*gstep' 0 'tc+487*gstep' 1
+ 'tc+488*gstep' 0 'tc+489*gstep' 1 'tc+490*gstep' 0 'tc+491*gstep' 1 'tc+492*gstep' 0 'tc+493*gstep' 1 'tc+494*gstep' 0 'tc+495*gstep' 1
+ 'tc+496*gstep' 0 'tc+497*gstep' 1 'tc+498*gstep' 0 'tc+499*gstep' 1 'tc+500*gstep' 0 'tc+501*gstep' 1 'tc+502*gstep' 0 'tc+503*gstep' 1
+ 'tc+504*gstep' 0 'tc+505*gstep' 1 'tc+506*gstep' 0 'tc+507*gstep' 1 'tc+508*gstep' 0 'tc+509*gstep' 1 'tc+510*gstep' 0 'tc+511*gstep' 1
+ 'tc+512*gstep' 0 'tc+513*gstep' 1 'tc+514*gstep' 0 'tc+515*gstep' 1 'tc+516*gstep' 0 'tc+517*gstep' 1 'tc+518*gstep' 0 'tc+519*gstep' 1
+ 'tc+520*gstep' 0 'tc+521*gstep' 1 'tc+522*gstep' 0 'tc+523*gstep' 1 'tc+524*gstep' 0 'tc+525*gstep' 1 'tc+526*gstep' 0 'tc+527*gstep' 1
+ 'tc+528*gstep' 0 'tc+529*gstep' 1 'tc+530*gstep' 0 'tc+531*gstep' 1 'tc+532*gstep' 0 'tc+533*gstep' 1 'tc+534*gstep' 0 'tc+535*gstep' 1
+ 'tc+536*gstep' 0 'tc+537*gstep' 1 'tc+538*gstep' 0 'tc+539*gstep' 1 'tc+540*gstep' 0 'tc+541*gstep' 1 'tc+542*gstep' 0 'tc+543*gstep' 1
+ 'tc+544*gstep' 0 'tc+545*gstep' 1 'tc+546*gstep' 0 'tc+547*gstep' 1 'tc+548*gstep' 0 'tc+549*gstep' 1 'tc+550*gstep' 0 'tc+551*gstep' 1
+ 'tc+552*gstep' 0 'tc+553*gstep' 1 'tc+554*gstep' 0 'tc+555*gstep' 1 'tc+556*gstep' 0 'tc+557*gstep' 1 'tc+558*gstep' 0 'tc+559*gstep' 1
+ 'tc+560*gstep' 0 'tc+561*gstep' 1 'tc+562*gstep' 0 'tc+563*gstep' 1 'tc+564*gstep' 0 'tc+565*gstep' 1 'tc+566*gstep' 0 'tc+567*gstep' 1
+ 'tc+568*gstep' 0 'tc+569*gstep' 1 'tc+570*gstep' 0 'tc+571*gstep' 1 'tc+572*gstep' 0 'tc+573*gstep' 1 'tc+574*gstep' 0 'tc+575*gstep' 1
+ 'tc+576*gstep' 0 'tc+577*gstep' 1 'tc+578*gstep' 0 'tc+579*gstep' 1 'tc+580*gstep' 0 'tc+581*gstep' 1 'tc+582*gstep' 0 'tc+583*gstep' 1
+ 'tc+584*gstep' 0 'tc+585*gstep' 1 'tc+586*gstep' 0 'tc+587*gstep' 1 'tc+588*gstep' 0 'tc+589*gstep' 1 'tc+590*gstep' 0 'tc+591*gstep' 1
+ 'tc+592*gstep' 0 'tc+593*gstep' 1 'tc+594*gstep' 0 'tc+595*gstep' 1 'tc+596*gstep' 0 'tc+597*gstep' 1 'tc+598*gstep' 0 'tc+599*gstep' 1
+ 'tc+600*gstep' 0 'tc+601*gstep' 1 'tc+602*gstep' 0 'tc+603*gstep' 1 'tc+604*gstep' 0 'tc+605*gstep' 1 'tc+606*gstep' 0 'tc+607*gstep' 1
+ 'tc+608*gstep' 0 'tc+609*gstep' 1 'tc+610*gstep' 0 'tc+611*gstep' 1 'tc+612*gstep' 0 'tc+613*gstep' 1 'tc+614*gstep' 0 'tc+615*gstep' 1
+ 'tc+616*gstep' 0 'tc+617*gstep' 1 'tc+618*gstep' 0 'tc+619*gstep' 1 'tc+620*gstep' 0 'tc+621*gstep' 1 'tc+622*gstep' 0 'tc+623*gstep' 1
+ 'tc+624*gstep' 0 'tc+625*gstep' 1 'tc+626*gstep' 0 'tc+627*gstep' 1 'tc+628*gstep' 0 'tc+629*gstep' 1 'tc+630*gstep' 0 'tc+631*gstep' 1
+ 'tc+632*gstep' 0 'tc+633*gstep' 1 'tc+634*gstep' 0 'tc+635*gstep' 1 'tc+636*gstep' 0 'tc+637*gstep' 1 'tc+638*gstep' 0 'tc+639*gstep' 1
+ 'tc+640*gstep' 0 'tc+641*gstep' 1 'tc+642*gstep' 0 'tc+643*gstep' 1 'tc+644*gstep' 0 'tc+645*gstep' 1 'tc+646*gstep' 0 'tc+647*gstep' 1
+ 'tc+648*gstep' 0 'tc+649*gstep' 1 'tc+650*gstep' 0 'tc+651*gstep' 1 'tc+652*gstep' 0 'tc+653*gstep' 1 'tc+654*gstep' 0 'tc+655*gstep' 1
+ 'tc+656*gstep' 0 'tc+657*gstep' 1 'tc+658*gstep' 0 'tc+659*gstep' 1 'tc+660*gstep' 0 'tc+661*gstep' 1 'tc+662*gstep' 0 'tc+663*gstep' 1
+ 'tc+664*gstep' 0 'tc+665*gstep' 1 'tc+666*gstep' 0 'tc+667*gstep' 1 'tc+668*gstep' 0 'tc+669*gstep' 1 'tc+670*gstep' 0 'tc+671*gstep' 1
+ 'tc+672*gstep' 0 'tc+673*gstep' 1 'tc+674*gstep' 0 'tc+675*gstep' 1 'tc+676*gstep' 0 'tc+677*gstep' 1 'tc+678*gstep' 0 'tc+679*gstep' 1
+ 'tc+680*gstep' 0 'tc+681*gstep' 1 'tc+682*gstep' 0 'tc+683*gstep' 1 'tc+684*gstep' 0 'tc+685*gstep' 1 'tc+686*gstep' 0 'tc+687*gstep' 1
+ 'tc+688*gstep' 0 'tc+689*gstep' 1 'tc+690*gstep' 0 'tc+691*gstep' 1 'tc+692*gstep' 0 'tc+693*gstep' 1 'tc+694*gstep' 0 'tc+695*gstep' 1
+ 'tc+696*gstep' 0 'tc+697*gstep' 1 'tc+698*gstep' 0 'tc+699*gstep' 1 'tc+700*gstep' 0 'tc+701*gstep' 1 'tc+702*gstep' 0 'tc+703*gstep' 1
+ 'tc+704*gstep' 0 'tc+705*gstep' 1 'tc+706*gstep' 0 'tc+707*gstep' 1 'tc+708*gstep' 0 'tc+709*gstep' 1 'tc+710*gstep' 0 'tc+711*gstep' 1
+ 'tc+712*gstep' 0 'tc+713*gstep' 1 'tc+714*gstep' 0 'tc+715*gstep' 1 'tc+716*gstep' 0 'tc+717*gstep' 1 'tc+718*gstep' 0 'tc+719*gstep' 1
+ 'tc+720*gstep' 0 'tc+721*gstep' 1 'tc+722*gstep' 0 'tc+723*gstep' 1 'tc+724*gstep' 0 'tc+725*gstep' 1 'tc+726*gstep' 0 'tc+727*gstep' 1
+ 'tc+728*gstep' 0 'tc+729*gstep' 1 'tc+730*gstep' 0 'tc+731*gstep' 1 'tc+732*gstep' 0 'tc+733*gstep' 1 'tc+734*gstep' 0 'tc+735*gstep' 1
+ 'tc+736*gstep' 0 'tc+737*gstep' 1 'tc+738*gstep' 0 'tc+739*gstep' 1 'tc+740*gstep' 0 'tc+741*gstep' 1 'tc+742*gstep' 0 'tc+743*gstep' 1
+ 'tc+744*gstep' 0 'tc+745*gstep' 1 'tc+746*gstep' 0 'tc+747*gstep' 1 'tc+748*gstep' 0 'tc+749*gstep' 1 'tc+750*gstep' 0 'tc+751*gstep' 1
+ 'tc+752*gstep' 0 'tc+753*gstep' 1 'tc+754*gstep' 0 'tc+755*gstep' 1 'tc+756*gstep' 0 'tc+757*gstep' 1 'tc+758*gstep' 0 'tc+759*gstep' 1
+ 'tc+760*gstep' 0 'tc+761*gstep' 1 'tc+762*gstep' 0 'tc+763*gstep' 1 'tc+764*gstep' 0 'tc+765*gstep' 1 'tc+766*gstep' 0 'tc+767*gstep' 1
+ 'tc+768*gstep' 0 'tc+769*gstep' 1 'tc+770*gstep' 0 'tc+771*gstep' 1 'tc+772*gstep' 0 'tc+773*gstep' 1 'tc+774*gstep' 0 'tc+775*gstep' 1
+ 'tc+776*gstep' 0 'tc+777*gstep' 1 'tc+778*gstep' 0 'tc+779*gstep' 1 'tc+780*gstep' 0 'tc+781*gstep' 1 'tc+782*gstep' 0 'tc+783*gstep' 1
+ 'tc+784*gstep' 0 'tc+785*gstep' 1 'tc+786*gstep' 0 'tc+787*gstep' 1 'tc+788*gstep' 0 'tc+789*gstep' 1 'tc+790*gstep' 0 'tc+791*gstep' 1
+ 'tc+792*gstep' 0 'tc+793*gstep' 1 'tc+794*gstep' 0 'tc+795*gstep' 1 'tc+796*gstep' 0 'tc+797*gstep' 1 'tc+798*gstep' 0 'tc+799*gstep' 1
+ 'tc+800*gstep' 0 'tc+801*gstep' 1 'tc+802*gstep' 0 'tc+803*gstep' 1 'tc+804*gstep' 0 'tc+805*gstep' 1 'tc+806*gstep' 0 'tc+807*gstep' 1
+ 'tc+808*gstep' 0 'tc+809*gstep' 1 'tc+810*gstep' 0 'tc+811*gstep' 1 'tc+812*gstep' 0 'tc+813*gstep' 1 'tc+814*gstep' 0 'tc+815*gstep' 1
+ 'tc+816*gstep' 0 'tc+817*gstep' 1 'tc+818*gstep' 0 'tc+819*gstep' 1 'tc+820*gstep' 0 'tc+821*gstep' 1 'tc+822*gstep' 0 'tc+823*gstep' 1
+ 'tc+824*gstep' 0 'tc+825*gstep' 1 'tc+826*gstep' 0 'tc+827*gstep' 1 'tc+828*gstep' 0 'tc+829*gstep' 1 'tc+830*gstep' 0 'tc+831*gstep' 1
+ 'tc+832*gstep' 0 'tc+833*gstep' 1 'tc+834*gstep' 0 'tc+835*gstep' 1 'tc+836*gstep' 0 'tc+837*gstep' 1 'tc+838*gstep' 0 'tc+839*gstep' 1
+ 'tc+840*gstep' 0 'tc+841*gstep' 1 'tc+842*gstep' 0 'tc+843*gstep' 1 'tc+844*gstep' 0 'tc+845*gstep' 1 'tc+846*gstep' 0 'tc+847*gstep' 1
+ 'tc+848*gstep' 0 'tc+849*gstep' 1 'tc+850*gstep' 0 'tc+851*gstep' 1 'tc+852*gstep' 0 'tc+853*gstep' 1 'tc+854*gstep' 0 'tc+855*gstep' 1
+ 'tc+856*gstep' 0 'tc+857*gstep' 1 'tc+858*gstep' 0 'tc+859*gstep' 1 'tc+860*gstep' 0 'tc+861*gstep' 1 'tc+862*gstep' 0 'tc+863*gstep' 1
+ 'tc+864*gstep' 0 'tc+865*gstep' 1 'tc+866*gstep' 0 'tc+867*gstep' 1 'tc+868*gstep' 0 'tc+869*gstep' 1 'tc+870*gstep' 0 'tc+871*gstep' 1
+ 'tc+872*gstep' 0 'tc+873*gstep' 1 'tc+874*gstep' 0 'tc+875*gstep' 1 'tc+876*gstep' 0 'tc+877*gstep' 1 'tc+878*gstep' 0 'tc+879*gstep' 1
+ 'tc+880*gstep' 0 'tc+881*gstep' 1 'tc+882*gstep' 0 'tc+883*gstep' 1 'tc+884*gstep' 0 'tc+885*gstep' 1 'tc+886*gstep' 0 'tc+887*gstep' 1
+ 'tc+888*gstep' 0 'tc+889*gstep' 1 'tc+890*gstep' 0 'tc+891*gstep' 1 'tc+892*gstep' 0 'tc+893*gstep' 1 'tc+894*gstep' 0 'tc+895*gstep' 1
+ 'tc+896*gstep' 0 'tc+897*gstep' 1 'tc+898*gstep' 0 'tc+899*gstep' 1 'tc+900*gstep' 0 'tc+901*gstep' 1 'tc+902*gstep' 0 'tc+903*gstep' 1
+ 'tc+904*gstep' 0 'tc+905*gstep' 1 'tc+906*gstep' 0 'tc+907*gstep' 1 'tc+908*gstep' 0 'tc+909*gstep' 1 'tc+910*gstep' 0 'tc+911*gstep' 1
+ 'tc+912*gstep' 0 'tc+913*gstep' 1 'tc+914*gstep' 0 'tc+915*gstep' 1 'tc+916*gstep' 0 'tc+917*gstep' 1 'tc+918*gstep' 0 'tc+919*gstep' 1
+ 'tc+920*gstep' 0 'tc+921*gstep' 1 'tc+922*gstep' 0 'tc+923*gstep' 1 'tc+924*gstep' 0 'tc+925*gstep' 1 'tc+926*gstep' 0 'tc+927*gstep' 1
+ 'tc+928*gstep' 0 'tc+929*gstep' 1 'tc+930*gstep' 0 'tc+931*gstep' 1 'tc+932*gstep' 0 'tc+933*gstep' 1 'tc+934*gstep' 0 'tc+935*gstep' 1
+ 'tc+936*gstep' 0 'tc+937*gstep' 1 'tc+938*gstep' 0 'tc+939*gstep' 1 'tc+940*gstep' 0 'tc+941*gstep' 1 'tc+942*gstep' 0 'tc+943*gstep' 1
+ 'tc+944*gstep' 0 'tc+945*gstep' 1 'tc+946*gstep' 0 'tc+947*gstep' 1 'tc+948*gstep' 0 'tc+949*gstep' 1 'tc+950*gstep' 0 'tc+951*gstep' 1
+ 'tc+952*gstep' 0 'tc+953*gstep' 1 'tc+954*gstep' 0 'tc+955*gstep' 1 'tc+956*gstep' 0 'tc+957*gstep' 1 'tc+958*gstep' 0 'tc+959*gstep' 1
+ 'tc+960*gstep' 0 'tc+961*gstep' 1 'tc+962*gstep' 0 'tc+963*gstep' 1 'tc+964*gstep' 0 'tc+965*gstep' 1 'tc+966*gstep' 0 'tc+967*gstep' 1
+ 'tc+968*gstep' 0 'tc+969*gstep' 1 'tc+970*gstep' 0 'tc+971*gstep' 1 'tc+972*gstep' 0 'tc+973*gstep' 1 'tc+974*gstep' 0 'tc+975*gstep' 1
+ 'tc+976*gstep' 0 'tc+977*gstep' 1 'tc+978*gstep' 0 'tc+979*gstep' 1 'tc+980*gstep' 0 'tc+981*gstep' 1 'tc+982*gstep' 0 'tc+983*gstep' 1
+ 'tc+984*gstep' 0 'tc+985*gstep' 1 'tc+986*gstep' 0 'tc+987*gstep' 1 'tc+988*gstep' 0 'tc+989*gstep' 1 'tc+990*gstep' 0 'tc+991*gstep' 1
+ 'tc+992*gstep' 0 'tc+993*gstep' 1 'tc+994*gstep' 0 'tc+995*gstep' 1 'tc+996*gstep' 0 'tc+997*gstep' 1 'tc+998*gstep' 0 'tc+999*gstep' 1
+ 'tc+1000*gstep' 0 'tc+1001*gstep' 1 'tc+1002*gstep' 0 'tc+1003*gstep' 1 'tc+1004*gstep' 0 'tc+1005*gstep' 1 'tc+1006*gstep' 0 'tc+1007*gstep' 1
+ 'tc+1008*gstep' 0 'tc+1009*gstep' 1 'tc+1010*gstep' 0 'tc+1011*gstep' 1 'tc+1012*gstep' 0 'tc+1013*gstep' 1 'tc+1014*gstep' 0 'tc+1015*gstep' 1
+ 'tc+1016*gstep' 0 'tc+1017*gstep' 1 'tc+1018*gstep' 0 'tc+1019*gstep' 1 'tc+1020*gstep' 0 'tc+1021*gstep' 1 'tc+1022*gstep' 0 'tc+1023*gstep' 1
+ 'tc+1024*gstep' 0 'tc+1025*gstep' 1 'tc+1026*gstep' 0 'tc+1027*gstep' 1 'tc+1028*gstep' 0 'tc+1029*gstep' 1 'tc+1030*gstep' 0 'tc+1031*gstep' 1
+ 'tc+1032*gstep' 0 'tc+1033*gstep' 1 'tc+1034*gstep' 0 'tc+1035*gstep' 1 'tc+1036*gstep' 0 'tc+1037*gstep' 1 'tc+1038*gstep' 0 'tc+1039*gstep' 1
+ 'tc+1040*gstep' 0 'tc+1041*gstep' 1 'tc+1042*gstep' 0 'tc+1043*gstep' 1 'tc+1044*gstep' 0 'tc+1045*gstep' 1 'tc+1046*gstep' 0 'tc+1047*gstep' 1
+ 'tc+1048*gstep' 0 'tc+1049*gstep' 1 'tc+1050*gstep' 0 'tc+1051*gstep' 1 'tc+1052*gstep' 0 'tc+1053*gstep' 1 'tc+1054*gstep' 0 'tc+1055*gstep' 1
+ 'tc+1056*gstep' 0 'tc+1057*gstep' 1 'tc+1058*gstep' 0 'tc+1059*gstep' 1 'tc+1060*gstep' 0 'tc+1061*gstep' 1 'tc+1062*gstep' 0 'tc+1063*gstep' 1
+ 'tc+1064*gstep' 0 'tc+1065*gstep' 1 'tc+1066*gstep' 0 'tc+1067*gstep' 1 'tc+1068*gstep' 0 'tc+1069*gstep' 1 'tc+1070*gstep' 0 'tc+1071*gstep' 1
+ 'tc+1072*gstep' 0 'tc+1073*gstep' 1 'tc+1074*gstep' 0 'tc+1075*gstep' 1 'tc+1076*gstep' 0 'tc+1077*gstep' 1 'tc+1078*gstep' 0 'tc+1079*gstep' 1
+ 'tc+1080*gstep' 0 'tc+1081*gstep' 1 'tc+1082*gstep' 0 'tc+1083*gstep' 1 'tc+1084*gstep' 0 'tc+1085*gstep' 1 'tc+1086*gstep' 0 'tc+1087*gstep' 1
+ 'tc+1088*gstep' 0 'tc+1089*gstep' 1 'tc+1090*gstep' 0 'tc+1091*gstep' 1 'tc+1092*gstep' 0 'tc+1093*gstep' 1 'tc+1094*gstep' 0 'tc+1095*gstep' 1
+ 'tc+1096*gstep' 0 'tc+1097*gstep' 1 'tc+1098*gstep' 0 'tc+1099*gstep' 1 'tc+1100*gstep' 0 'tc+1101*gstep' 1 'tc+1102*gstep' 0 'tc+1103*gstep' 1
+ 'tc+1104*gstep' 0 'tc+1105*gstep' 1 'tc+1106*gstep' 0 'tc+1107*gstep' 1 'tc+1108*gstep' 0 'tc+1109*gstep' 1 'tc+1110*gstep' 0 'tc+1111*gstep' 1
+ 'tc+1112*gstep' 0 'tc+1113*gstep' 1 'tc+1114*gstep' 0 'tc+1115*gstep' 1 'tc+1116*gstep' 0 'tc+1117*gstep' 1 'tc+1118*gstep' 0 'tc+1119*gstep' 1
+ 'tc+1120*gstep' 0 'tc+1121*gstep' 1 'tc+1122*gstep' 0 'tc+1123*gstep' 1 'tc+1124*gstep' 0 'tc+1125*gstep' 1 'tc+1126*gstep' 0 'tc+1127*gstep' 1
+ 'tc+1128*gstep' 0 'tc+1129*gstep' 1 'tc+1130*gstep' 0 'tc+1131*gstep' 1 'tc+1132*gstep' 0 'tc+1133*gstep' 1 'tc+1134*gstep' 0 'tc+1135*gstep' 1
+ 'tc+1136*gstep' 0 'tc+1137*gstep' 1 'tc+1138*gstep' 0 'tc+1139*gstep' 1 'tc+1140*gstep' 0 'tc+1141*gstep' 1 'tc+1142*gstep' 0 'tc+1143*gstep' 1
+ 'tc+1144*gstep' 0 'tc+1145*gstep' 1 'tc+1146*gstep' 0 'tc+1147*gstep' 1 'tc+1148*gstep' 0 'tc+1149*gstep' 1 'tc+1150*gstep' 0 'tc+1151*gstep' 1
+ 'tc+1152*gstep' 0 'tc+1153*gstep' 1 'tc+1154*gstep' 0 'tc+1155*gstep' 1 'tc+1156*gstep' 0 'tc+1157*gstep' 1 'tc+1158*gstep' 0 'tc+1159*gstep' 1
+ 'tc+1160*gstep' 0 'tc+1161*gstep' 1 'tc+1162*gstep' 0 'tc+1163*gstep' 1 'tc+1164*gstep' 0 'tc+1165*gstep' 1 'tc+1166*gstep' 0 'tc+1167*gstep' 1
+ 'tc+1168*gstep' 0 'tc+1169*gstep' 1 'tc+1170*gstep' 0 'tc+1171*gstep' 1 'tc+1172*gstep' 0 'tc+1173*gstep' 1 'tc+1174*gstep' 0 'tc+1175*gstep' 1
+ 'tc+1176*gstep' 0 'tc+1177*gstep' 1 'tc+1178*gstep' 0 'tc+1179*gstep' 1 'tc+1180*gstep' 0 'tc+1181*gstep' 1 'tc+1182*gstep' 0 'tc+1183*gstep' 1
+ 'tc+1184*gstep' 0 'tc+1185*gstep' 1 'tc+1186*gstep' 0 'tc+1187*gstep' 1 'tc+1188*gstep' 0 'tc+1189*gstep' 1 'tc+1190*gstep' 0 'tc+1191*gstep' 1
+ 'tc+1192*gstep' 0 'tc+1193*gstep' 1 'tc+1194*gstep' 0 'tc+1195*gstep' 1 'tc+1196*gstep' 0 'tc+1197*gstep' 1 'tc+1198*gstep' 0 'tc+1199*gstep' 1
+ 'tc+1200*gstep' 0 'tc+1201*gstep' 1 'tc+1202*gstep' 0 'tc+1203*gstep' 1 'tc+1204*gstep' 0 'tc+1205*gstep' 1 'tc+1206*gstep' 0 'tc+1207*gstep' 1
+ 'tc+1208*gstep' 0 'tc+1209*gstep' 1 'tc+1210*gstep' 0 'tc+1211*gstep' 1 'tc+1212*gstep' 0 'tc+1213*gstep' 1 'tc+1214*gstep' 0 'tc+1215*gstep' 1
+ 'tc+1216*gstep' 0 'tc+1217*gstep' 1 'tc+1218*gstep' 0 'tc+1219*gstep' 1 'tc+1220*gstep' 0 'tc+1221*gstep' 1 'tc+1222*gstep' 0 'tc+1223*gstep' 1
+ 'tc+1224*gstep' 0 'tc+1225*gstep' 1 'tc+1226*gstep' 0 'tc+1227*gstep' 1 'tc+1228*gstep' 0 'tc+1229*gstep' 1 'tc+1230*gstep' 0 'tc+1231*gstep' 1
+ 'tc+1232*gstep' 0 'tc+1233*gstep' 1 'tc+1234*gstep' 0 'tc+1235*gstep' 1 'tc+1236*gstep' 0 'tc+1237*gstep' 1 'tc+1238*gstep' 0 'tc+1239*gstep' 1
+ 'tc+1240*gstep' 0 'tc+1241*gstep' 1 'tc+1242*gstep' 0 'tc+1243*gstep' 1 'tc+1244*gstep' 0 'tc+1245*gstep' 1 'tc+1246*gstep' 0 'tc+1247*gstep' 1
+ 'tc+1248*gstep' 0 'tc+1249*gstep' 1 'tc+1250*gstep' 0 'tc+1251*gstep' 1 'tc+1252*gstep' 0 'tc+1253*gstep' 1 'tc+1254*gstep' 0 'tc+1255*gstep' 1
+ 'tc+1256*gstep' 0 'tc+1257*gstep' 1 'tc+1258*gstep' 0 'tc+1259*gstep' 1 'tc+1260*gstep' 0 'tc+1261*gstep' 1 'tc+1262*gstep' 0 'tc+1263*gstep' 1
+ 'tc+1264*gstep' 0 'tc+1265*gstep' 1 'tc+1266*gstep' 0 'tc+1267*gstep' 1 'tc+1268*gstep' 0 'tc+1269*gstep' 1 'tc+1270*gstep' 0 'tc+1271*gstep' 1
+ 'tc+1272*gstep' 0 'tc+1273*gstep' 1 'tc+1274*gstep' 0 'tc+1275*gstep' 1 'tc+1276*gstep' 0 'tc+1277*gstep' 1 'tc+1278*gstep' 0 'tc+1279*gstep' 1
+ 'tc+1280*gstep' 0 'tc+1281*gstep' 1 'tc+1282*gstep' 0 'tc+1283*gstep' 1 'tc+1284*gstep' 0 'tc+1285*gstep' 1 'tc+1286*gstep' 0 'tc+1287*gstep' 1
+ 'tc+1288*gstep' 0 'tc+1289*gstep' 1 'tc+1290*gstep' 0 'tc+1291*gstep' 1 'tc+1292*gstep' 0 'tc+1293*gstep' 1 'tc+1294*gstep' 0 'tc+1295*gstep' 1
+ 'tc+1296*gstep' 0 'tc+1297*gstep' 1 'tc+1298*gstep' 0 'tc+1299*gstep' 1 'tc+1300*gstep' 0 'tc+1301*gstep' 1 'tc+1302*gstep' 0 'tc+1303*gstep' 1
+ 'tc+1304*gstep' 0 'tc+1305*gstep' 1 'tc+1306*gstep' 0 'tc+1307*gstep' 1 'tc+1308*gstep' 0 'tc+1309*gstep' 1 'tc+1310*gstep' 0 'tc+1311*gstep' 1
+ 'tc+1312*gstep' 0 'tc+1313*gstep' 1 'tc+1314*gstep' 0 'tc+1315*gstep' 1 'tc+1316*gstep' 0 'tc+1317*gstep' 1 'tc+1318*gstep' 0 'tc+1319*gstep' 1
+ 'tc+1320*gstep' 0 'tc+1321*gstep' 1 'tc+1322*gstep' 0 'tc+1323*gstep' 1 'tc+1324*gstep' 0 'tc+1325*gstep' 1 'tc+1326*gstep' 0 'tc+1327*gstep' 1
+ 'tc+1328*gstep' 0 'tc+1329*gstep' 1 'tc+1330*gstep' 0 'tc+1331*gstep' 1 'tc+1332*gstep' 0 'tc+1333*gstep' 1 'tc+1334*gstep' 0 'tc+1335*gstep' 1
+ 'tc+1336*gstep' 0 'tc+1337*gstep' 1 'tc+1338*gstep' 0 'tc+1339*gstep' 1 'tc+1340*gstep' 0 'tc+1341*gstep' 1 'tc+1342*gstep' 0 'tc+1343*gstep' 1
+ 'tc+1344*gstep' 0 'tc+1345*gstep' 1 'tc+1346*gstep' 0 'tc+1347*gstep' 1 'tc+1348*gstep' 0 'tc+1349*gstep' 1 'tc+1350*gstep' 0 'tc+1351*gstep' 1
+ 'tc+1352*gstep' 0 'tc+1353*gstep' 1 'tc+1354*gstep' 0 'tc+1355*gstep' 1 'tc+1356*gstep' 0 'tc+1357*gstep' 1 'tc+1358*gstep' 0 'tc+1359*gstep' 1
+ 'tc+1360*gstep' 0 'tc+1361*gstep' 1 'tc+1362*gstep' 0 'tc+1363*gstep' 1 'tc+1364*gstep' 0 'tc+1365*gstep' 1 'tc+1366*gstep' 0 'tc+1367*gstep' 1
+ 'tc+1368*gstep' 0 'tc+1369*gstep' 1 'tc+1370*gstep' 0 'tc+1371*gstep' 1 'tc+1372*gstep' 0 'tc+1373*gstep' 1 'tc+1374*gstep' 0 'tc+1375*gstep' 1
+ 'tc+1376*gstep' 0 'tc+1377*gstep' 1 'tc+1378*gstep' 0 'tc+1379*gstep' 1 'tc+1380*gstep' 0 'tc+1381*gstep' 1 'tc+1382*gstep' 0 'tc+1383*gstep' 1
+ 'tc+1384*gstep' 0 'tc+1385*gstep' 1 'tc+1386*gstep' 0 'tc+1387*gstep' 1 'tc+1388*gstep' 0 'tc+1389*gstep' 1 'tc+1390*gstep' 0 'tc+1391*gstep' 1
+ 'tc+1392*gstep' 0 'tc+1393*gstep' 1 'tc+1394*gstep' 0 'tc+1395*gstep' 1 'tc+1396*gstep' 0 'tc+1397*gstep' 1 'tc+1398*gstep' 0 'tc+1399*gstep' 1
+ 'tc+1400*gstep' 0 'tc+1401*gstep' 1 'tc+1402*gstep' 0 'tc+1403*gstep' 1 'tc+1404*gstep' 0 'tc+1405*gstep' 1 'tc+1406*gstep' 0 'tc+1407*gstep' 1
+ 'tc+1408*gstep' 0 'tc+1409*gstep' 1 'tc+1410*gstep' 0 'tc+1411*gstep' 1 'tc+1412*gstep' 0 'tc+1413*gstep' 1 'tc+1414*gstep' 0 'tc+1415*gstep' 1
+ 'tc+1416*gstep' 0 'tc+1417*gstep' 1 'tc+1418*gstep' 0 'tc+1419*gstep' 1 'tc+1420*gstep' 0 'tc+1421*gstep' 1 'tc+1422*gstep' 0 'tc+1423*gstep' 1
+ 'tc+1424*gstep' 0 'tc+1425*gstep' 1 'tc+1426*gstep' 0 'tc+1427*gstep' 1 'tc+1428*gstep' 0 'tc+1429*gstep' 1 'tc+1430*gstep' 0 'tc+1431*gstep' 1
+ 'tc+1432*gstep' 0 'tc+1433*gstep' 1 'tc+1434*gstep' 0 'tc+1435*gstep' 1 'tc+1436*gstep' 0 'tc+1437*gstep' 1 'tc+1438*gstep' 0 'tc+1439*gstep' 1
+ 'tc+1440*gstep' 0 'tc+1441*gstep' 1 'tc+1442*gstep' 0 'tc+1443*gstep' 1 'tc+1444*gstep' 0 'tc+1445*gstep' 1 'tc+1446*gstep' 0 'tc+1447*gstep' 1
+ 'tc+1448*gstep' 0 'tc+1449*gstep' 1 'tc+1450*gstep' 0 'tc+1451*gstep' 1 'tc+1452*gstep' 0 'tc+1453*gstep' 1 'tc+1454*gstep' 0 'tc+1455*gstep' 1
+ 'tc+1456*gstep' 0 'tc+1457*gstep' 1 'tc+1458*gstep' 0 'tc+1459*gstep' 1 'tc+1460*gstep' 0 'tc+1461*gstep' 1 'tc+1462*gstep' 0 'tc+1463*gstep' 1
+ 'tc+1464*gstep' 0 'tc+1465*gstep' 1 'tc+1466*gstep' 0 'tc+1467*gstep' 1 'tc+1468*gstep' 0 'tc+1469*gstep' 1 'tc+1470*gstep' 0 'tc+1471*gstep' 1
+ 'tc+1472*gstep' 0 'tc+1473*gstep' 1 'tc+1474*gstep' 0 'tc+1475*gstep' 1 'tc+1476*gstep' 0 'tc+1477*gstep' 1 'tc+1478*gstep' 0 'tc+1479*gstep' 1
+ 'tc+1480*gstep' 0 'tc+1481*gstep' 1 'tc+1482*gstep' 0 'tc+1483*gstep' 1 'tc+1484*gstep' 0 'tc+1485*gstep' 1 'tc+1486*gstep' 0 'tc+1487*gstep' 1
+ 'tc+1488*gstep' 0 'tc+1489*gstep' 1 'tc+1490*gstep' 0 'tc+1491*gstep' 1 'tc+1492*gstep' 0 'tc+1493*gstep' 1 'tc+1494*gstep' 0 'tc+1495*gstep' 1
+ 'tc+1496*gstep' 0 'tc+1497*gstep' 1 'tc+1498*gstep' 0 'tc+1499*gstep' 1
+ )
rgrid grid 0 1meg

.control
set num_threads=1
foreach cl 0.5f 50f
  alterparam cl = $cl
  foreach largest 0.05p 1p 2p 10p 20p
    reset
    tran 1p 14.5n 0 $largest
    meas tran m_delay trig v(clk) val=0.9 rise=1 targ v(q) val=0.9 rise=1
    meas tran m_slew trig v(q) val=0.36 rise=1 targ v(q) val=1.44 rise=1
    meas tran m_charge integ i(vdd) from=13n to=14.5n
    echo "load $cl largest step $largest: delay $&m_delay slew $&m_slew charge $&m_charge"
    rusage time
    destroy all
  end
end
.endc
.end
