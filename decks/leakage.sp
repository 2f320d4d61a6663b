* ustrip leakage: {cell}, one instance and supply for each static state
.lib "{models}" {section}
.include "{netlist}"
.option temp={temp} tnom={temp} gmin={gmin}

{circuit}

.control
set num_threads=1
op
echo "point = {point}"
{measures}
.endc
.end
