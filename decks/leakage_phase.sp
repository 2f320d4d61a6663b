* ustrip leakage of stored states: {cell}, each set by its initial phase
* Each state is its own instance and supply. The run is long because the
* supply current of a flop falls as one over time for microseconds after its
* last edge; Gear integration keeps that tail free of trapezoidal ringing.
.lib "{models}" {section}
.include "{netlist}"
.option temp={temp} tnom={temp} gmin={gmin} method=gear

{circuit}

.control
set num_threads=1
tran {step} {stop} 0 {largest}
echo "point = {point}"
{measures}
.endc
.end
