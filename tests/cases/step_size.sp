* ustrip step-size study: dfrtp_4 CLK to Q at 5 ps input slew, 0.5 and 50 fF
* Compares largest steps of 1, 20 and 50 ps over a grid of forced time points
* from the edge on, 1 ps and 4 ps apart as the delay runs set them for these
* loads, with a 0.05 ps largest step. Run from the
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
+ )
rgrid grid 0 1meg

.control
set num_threads=1
set loads = ( 0.5f 50f )
set grid_steps = ( 1p 4p )
foreach k 1 2
  alterparam cl = $loads[$k]
  alterparam gstep = $grid_steps[$k]
  foreach largest 0.05p 1p 20p 50p
    reset
    tran 1p 14.5n 0 $largest
    meas tran m_delay trig v(clk) val=0.9 rise=1 targ v(q) val=0.9 rise=1
    meas tran m_slew trig v(q) val=0.36 rise=1 targ v(q) val=1.44 rise=1
    meas tran m_charge integ i(vdd) from=13n to=14.5n
    echo "load $loads[$k] grid $grid_steps[$k] largest step $largest: delay $&m_delay slew $&m_slew charge $&m_charge"
    rusage time
    destroy all
  end
end
.endc
.end
