* ustrip check search: {cell} {arc}
* Every point is a signed bisection on the offset, run inside this one
* process so that the models load once. A point that can't be bracketed, or
* whose starting state or reference run is wrong, prints a failed line.
* Each point starts from its own window (centre and half width). While both
* ends agree the window moves past the end that agrees, twice as wide each
* time and never below the floor, and the bracket is then halved until it
* is no wider than the resolution.
.lib "{models}" {section}
.include "{netlist}"
.option temp={temp} tnom={temp} gmin={gmin}
.param off=0 rr=10p rc=10p

{circuit}

.control
set num_threads=1
set numdgt=12
set related_ramps = ( {related_ramps} )
set constrained_ramps = ( {constrained_ramps} )
set labels = ( {labels} )
set centres = ( {centres} )
set halves = ( {halves} )
set wanted_doublings = ( {wanted_doublings} )
foreach k {indices}
  echo "point = $labels[$k]"
  alterparam rr = $related_ramps[$k]
  alterparam rc = $constrained_ramps[$k]
  let ramps = $related_ramps[$k] + $constrained_ramps[$k]
  let centre = $centres[$k]
  let half = $halves[$k]
  let lo = max(centre - half, {floor})
  let hi = centre + half
  let plo = 0
  let hi_passes = 0
  let grow = 0
  let dref = 0
  let doublings = 0
  let halvings = 0
  let runs = 0
  let stage = {first_stage}
  let x = {first_offset}
  while stage < 3
    alterparam off = $&x
    reset
    let tend = {t0} + abs(x) + ramps + {after}
    tran 1p $&tend 0 {step}
    let runs = runs + 1
    let tq = tend - 10e-12
    meas tran m_start find v({out}) at={start_probe}
    meas tran m_end find v({out}) at=$&tq
    let started = 1
    if abs(m_start - {start_level}) > {band}
      let started = 0
    end
    let pass = 1
    let dly = 0
    if abs(m_end - {target}) > {band}
      let pass = 0
    end
{stay}
{pushout}
    set text_pass = "$&pass"
    set text_delay = "$&dly"
    set text_started = "$&started"
    destroy all
    let pass = $text_pass
    let dly = $text_delay
    if $text_started = 0
      echo "initial phase failed: {out} is not at its starting level"
      let stage = 4
    end
    if stage = -1
      if pass = 0
        echo "reference run failed: the output does not settle with the offset at {first_offset}"
        let stage = 4
      else
        let dref = dly
        let stage = 0
        let x = lo
      end
    else
      if stage = 0
        let plo = pass
        if hi_passes = 1
          if pass = 0
            let stage = 2
            let x = (lo + hi) / 2
          else
            let grow = 1
          end
        else
          let stage = 1
          let x = hi
        end
      else
        if stage = 1
          if plo = 0 and pass = 1
            let stage = 2
            let x = (lo + hi) / 2
          else
            if plo = 1 and pass = 0
              echo "search failed: the low end passes and the high end fails"
              let stage = 4
            else
              let grow = 1
            end
          end
        else
          if stage = 2
            if pass = 1
              let hi = x
            else
              let lo = x
            end
            let halvings = halvings + 1
            if hi - lo <= {resolution}
              let stage = 3
            else
              let x = (lo + hi) / 2
            end
          end
        end
      end
    end
    if grow = 1
      let grow = 0
      let stuck = 0
      if pass = 1 and lo <= {floor}
        let stuck = 1
      end
      if doublings < $wanted_doublings[$k] and stuck = 0
        let doublings = doublings + 1
        let width = hi - lo
        if pass = 1
          let hi = lo
          let lo = max(lo - 2 * width, {floor})
          let hi_passes = 1
          let stage = 0
          let x = lo
        else
          let lo = hi
          let hi = hi + 2 * width
          let stage = 1
          let x = hi
        end
      else
        echo "search failed: not bracketed after $&doublings doublings"
        let stage = 4
      end
    end
  end
  if stage = 3
    echo "limit = $&hi"
    echo "failing = $&lo"
    echo "reference = $&dref"
    echo "halvings = $&halvings"
    echo "doublings = $&doublings"
    echo "runs = $&runs"
  end
end
.endc
.end
