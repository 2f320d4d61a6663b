* ustrip study of the supply current of dfrtp_4 after its initial phase
* A clock pulse stores a 1 and D falls at 3 ns, as the initial phase of the
* falling CLK to Q row does. The first run prints the mean supply current over
* windows after that, as the delay runs see it; the second holds the state
* for 30 us with Gear integration, as the leakage runs do, and prints the
* current at points along it. Run from the project's root after
* `ustrip extract-cells` as `ngspice -b tests/cases/supply_tail.sp`; the
* models are the kit's under the default PDK_ROOT, /opt/pdk.
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "build/extracted/sky130_fd_sc_hd__dfrtp_4.spice"
.option temp=25 tnom=25 gmin=1e-15
vdd p 0 1.8
vclk clk 0 pwl(0 0 1n 0 1.05n 1.8 2n 1.8 2.05n 0)
vd d 0 pwl(0 1.8 3n 1.8 3.05n 0)
vr rb 0 1.8
x1 clk d rb 0 0 p p q sky130_fd_sc_hd__dfrtp_4
c1 q 0 1f

.control
set num_threads=1
tran 1p 15n 0 10p
foreach from 3.5n 4n 5n 8n 13n 14.5n
  meas tran m_current avg i(vdd) from=$from to='$from+0.45n'
  echo "trapezoidal, 10 ps steps: mean supply current from $from for 0.45 ns: $&m_current"
end
destroy all
option method=gear
tran 1n 30u 0 100n
foreach at 10n 300n 3u 29.99u
  meas tran m_current find i(vdd) at=$at
  echo "Gear: supply current at $at: $&m_current"
end
.endc
.end
