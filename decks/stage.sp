* ustrip stage reference: {arc}
* Instances of one driver arc side by side, each a row variant with its own
* copy of the net and of the receiver cells at its sinks.
{models}
{netlists}
.option temp={temp} tnom={temp} gmin={gmin}

{circuit}

.control
set num_threads=1
{saves}
tran {step} {stop} 0 {largest}
{measures}
.endc
.end
