* ustrip register-to-register path: {design} {start} to {end}
* The launch flop is set by its initial phase, then clocked by one ramp.
* Every receiver of a path net is a transistor-level load.
.lib "{models}" {section}
{includes}
.option temp={temp} tnom={temp} gmin={gmin}
.param ramp={ramp}

vdd supply 0 {vdd}
{sources}

{circuit}

.control
set num_threads=1
tran {step} {stop} 0 {step}
echo "point = path"
{measures}
.endc
.end
