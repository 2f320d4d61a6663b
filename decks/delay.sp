* ustrip delay, slew and energy: {cell} {arc}
* Each row of the arc is its own instance with its own supply, so one
* transient gives every row of a point. The loop walks the (slew, load) points.
* After an initial phase the largest step is long, and a grid source forces a
* time point every gstep from the edge on, so the quiet phase costs little.
.lib "{models}" {section}
.include "{netlist}"
.option temp={temp} tnom={temp} gmin={gmin}
.param ramp=10p cload=1f gstep=1p

{circuit}

.control
set num_threads=1
set ramps = ( {ramps} )
set loads = ( {loads} )
set stops = ( {stops} )
set steps = ( {steps} )
set labels = ( {labels} )
foreach k {indices}
  alterparam ramp = $ramps[$k]
  alterparam cload = $loads[$k]
  alterparam gstep = $steps[$k]
  reset
  tran $steps[$k] $stops[$k] 0 {largest}
  echo "point = $labels[$k]"
{measures}
  destroy all
end
.endc
.end
