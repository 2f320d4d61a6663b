* dfrtp_4 RESET_B release and assertion around CLK rising, tt 25 C, netlist included from ../../../build/extracted/sky130_fd_sc_hd__dfrtp_4.spice
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../../../build/extracted/sky130_fd_sc_hd__dfrtp_4.spice"
.option temp=25 tnom=25 gmin=1e-15
.param ramp=100p clock=1.5n offset=0

* CLK rises once at clock, D stays high
vdd supply 0 1.8
v_clk clk 0 pwl(0 0 'clock-ramp/2' 0 'clock+ramp/2' 1.8)
v_d d 0 1.8

* removal, RESET_B released offset after CLK
v_release release_reset 0 pwl(0 0 'clock+offset-ramp/2' 0 'clock+offset+ramp/2' 1.8)
x_release clk d release_reset 0 0 supply supply release_q sky130_fd_sc_hd__dfrtp_4
c_release release_q 0 5f

* assertion, RESET_B falls offset after CLK
* RESET_B is pulsed low over the first 400 ps so that Q starts at 0.
v_assert assert_reset 0 pwl(0 0 300p 0 400p 1.8 'clock+offset-ramp/2' 1.8 'clock+offset+ramp/2' 0)
x_assert clk d assert_reset 0 0 supply supply assert_q sky130_fd_sc_hd__dfrtp_4
c_assert assert_q 0 5f

.control
set num_threads=1
set offsets = ( -300p -250p -200p -150p -100p -50p 0p 50p 100p 150p 200p 250p 275p 290p 295p 298p 299p 300p 350p 370p 380p 390p 400p 450p 500p 600p )
foreach offset $offsets
  alterparam offset = $offset
  reset
  tran 1p 4n 0 1p
  let release_cross = 0
  let assert_cross = 0
  let assert_clear = 0
  meas tran release_peak max v(release_q) from=1n to=4n
  meas tran release_cross when v(release_q)=0.9 rise=1
  meas tran assert_peak max v(assert_q) from=1n to=4n
  meas tran assert_cross when v(assert_q)=0.9 rise=1
  meas tran assert_clear when v(assert_q)=0.9 fall=1
  let release_end = v(release_q)[length(v(release_q)) - 1]
  let assert_end = v(assert_q)[length(v(assert_q)) - 1]
  echo "offset = $offset"
  echo "release_peak = $&release_peak"
  echo "release_end = $&release_end"
  echo "release_cross = $&release_cross"
  echo "assert_peak = $&assert_peak"
  echo "assert_end = $&assert_end"
  echo "assert_cross = $&assert_cross"
  echo "assert_clear = $&assert_clear"
  destroy all
end
.endc
.end
