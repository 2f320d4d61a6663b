* ustrip review case: {cell} D to Q against D setup to GATE falling
* The circuit of the study deck tests/cases/review/latch_setup.sp. GATE is
* high and D low from the start; D rises at edge and GATE falls setup later,
* both placed by their input-threshold crossings. Q is judged at the stop,
* a fixed time after GATE falls.
.lib "{models}" {section}
.include "{netlist}"
.option temp={temp} tnom={temp} gmin={gmin}
.param ramp={ramp} edge={edge} setup=0

vdd supply 0 {vdd}
v_d d 0 pwl(0 0 'edge-{rise_share}*ramp' 0 'edge+(1-{rise_share})*ramp' {vdd})
v_gate gate 0 pwl(0 {vdd} 'edge+setup-{fall_share}*ramp' {vdd} 'edge+setup+(1-{fall_share})*ramp' 0)
x_latch {ports} {cell}
c_q q 0 {load}

* Where Q never reaches the output threshold the delay is not measured,
* because a failed measure fails the run; crossed = 0 says so.
.control
set num_threads=1
set setups = ( {setups} )
set stops = ( {stops} )
set labels = ( {labels} )
foreach k {indices}
  alterparam setup = $setups[$k]
  reset
  tran {step} $stops[$k] 0 {step}
  meas tran m_peak max v(q)
  let q_end = v(q)[length(v(q)) - 1]
  echo "point = $labels[$k]"
  echo "setup = $setups[$k]"
  echo "peak = $&m_peak"
  echo "end = $&q_end"
  if m_peak > {output_level}
    meas tran m_delay trig v(d) val={input_level} rise=1 targ v(q) val={output_level} rise=1
    echo "crossed = 1"
    echo "delay = $&m_delay"
  else
    echo "crossed = 0"
  end
  destroy all
end
.endc
.end
