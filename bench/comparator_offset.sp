comparator_offset: input offset of one sample by binary search
* ============================================================================
* comparator_offset.sp   input offset by binary search
* ============================================================================
* The offset is the differential input (top_p minus top_n) at which the
* decision changes sign, searched with the decision latch holding 0 before
* the evaluation. The search from the other state differs from it by twice
* the hysteresis, which comparator_hysteresis bounds at every corner.

.param speed  = 1
.include $ROOT/bench/comparator_fixture.sp

* ----------------------------------------------------------------------------
* Latch preset
* ----------------------------------------------------------------------------
* The preset pulls cmp low. The pair on cmp_b stays off and is kept so that
* every device takes the same mismatch draw as in comparator_hysteresis.
VHOLD0 hold0  0 {vdd}
VHOLD1 hold1  0 0

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------
* Only alter changes the input between runs, so every step sees the same
* mismatch sample. A positive decision means outn fell and cmp is 1. Twelve
* halvings of the 50 mV bracket give a resolution of 12 uV.
.csparam tstop = {tstop}
.csparam vsupply = {vdd}
.csparam tcheck = {tfirst - 0.2n}
.save v(outp) v(outn) v(cmp)

.control
set tstop = $&tstop
set vsupply = $&vsupply
set tcheck = $&tcheck

* destroy all clears every vector after each run, so the search keeps its
* state in shell variables

* the trial inputs: bracket ends, halvings, then the check either side
set low = -25e-3
set high = 25e-3
set good = 1
set start_state = -1
let count = 0
set step = 0
repeat 16
  if $step eq 0
    let trial = $high
  end
  if $step eq 1
    let trial = $low
  end
  if ($step ge 2) and ($step le 13)
    let trial = ($low + $high)/2
  end
  if $step eq 14
    let trial = ($low + $high)/2 + 0.2e-3
  end
  if $step eq 15
    let trial = ($low + $high)/2 - 0.2e-3
  end
  set trial = "$&trial"
  let half = $trial/2
  alter vhalfp dc = half
  alter vhalfn dc = half
  tran 10p $tstop
  let last = length(v(outp)) - 1
  let decision = v(outp)[last] - v(outn)[last]
  set decision = "$&decision"
  meas tran start_state find v(cmp) at=$tcheck
  if $step eq 0
    set start_state = "$&start_state"
  end
  destroy all

  if ($step eq 0) and ($decision le 0)
    set good = 0
  end
  if ($step eq 1) and ($decision ge 0)
    set good = 0
  end
  if ($step ge 2) and ($step le 13)
    if $decision gt 0
      set high = "$trial"
    else
      set low = "$trial"
    end
  end
  if ($step eq 14) and ($decision le 0)
    set good = 0
  end
  if ($step eq 15) and ($decision ge 0)
    set good = 0
  end
  let count = $step + 1
  set step = "$&count"
end

if $good eq 0
  echo "Error: no sign change within +-25 mV, or none either side of the result"
  quit 1
end

* the preset must have held 0 at the start of the run
if abs($start_state) gt $vsupply/2
  echo "Error: the decision latch did not start in the preset state"
  quit 1
end

let offset_mv = 1e3*($low + $high)/2
echo "offset_mv = $&offset_mv"
quit
.endc
.end
