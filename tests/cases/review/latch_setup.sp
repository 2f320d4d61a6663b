* dlxtp_1 D to Q delay against D setup to GATE falling, tt 25 C, netlist included from /work/main/build/extracted/sky130_fd_sc_hd__dlxtp_1.spice
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "/work/main/build/extracted/sky130_fd_sc_hd__dlxtp_1.spice"
.option temp=25 tnom=25 gmin=1e-12
.param ramp=100p edge=500p setup=5n

* D rises at edge, GATE falls setup later
vdd supply 0 1.8
v_d d 0 pwl(0 0 'edge-ramp/2' 0 'edge+ramp/2' 1.8)
v_gate gate 0 pwl(0 1.8 'edge+setup-ramp/2' 1.8 'edge+setup+ramp/2' 0)
x_latch d gate 0 0 supply supply q sky130_fd_sc_hd__dlxtp_1
c_q q 0 5f

* Q is judged 5 ns after GATE falls
.control
set num_threads=1
set setups = ( SETUPS )
set stops = ( STOPS )
foreach k INDICES
  alterparam setup = $setups[$k]
  reset
  tran 1p $stops[$k] 0 1p
  let delay = 0
  meas tran delay trig v(d) val=0.9 rise=1 targ v(q) val=0.9 rise=1
  meas tran peak max v(q)
  let end = v(q)[length(v(q)) - 1]
  echo "setup = $setups[$k]"
  echo "delay = $&delay"
  echo "peak = $&peak"
  echo "end = $&end"
  destroy all
end
.endc
.end
