comparator_hysteresis: threshold from both latch states by binary search
* ============================================================================
* comparator_hysteresis.sp   threshold searched from both latch states
* ============================================================================
* The offset is the differential input (top_p minus top_n) at which the
* decision changes sign. It is searched once with the decision latch holding
* 0 and once holding 1 before the evaluation, as after a previous decision.
* comparator_offset searches from the first state alone.

.param speed  = 1
.include $ROOT/bench/comparator_fixture.sp

* ----------------------------------------------------------------------------
* Latch preset
* ----------------------------------------------------------------------------
* VHOLD0 and VHOLD1 select the state by their dc level, which alter can
* change without a reset.
VHOLD0 hold0  0 dc 0
VHOLD1 hold1  0 dc 0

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
foreach held 0 1
  let preset = $held*$vsupply
  alter vhold1 dc = preset
  let preset = (1 - $held)*$vsupply
  alter vhold0 dc = preset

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
    echo "Error: no sign change within +-25 mV, or none either side of the result, held $held"
    quit 1
  end

  * the preset must have held the state at the start of the run
  let wrong = ($held*$vsupply - $start_state)
  if abs(wrong) gt $vsupply/2
    echo "Error: the decision latch did not start in the preset state, held $held"
    quit 1
  end
  let offset = 1e3*($low + $high)/2
  if $held eq 0
    set offset_held0 = "$&offset"
  else
    set offset_held1 = "$&offset"
  end
end

let offset_held0_mv = $offset_held0
let offset_held1_mv = $offset_held1
let offset_mv = (offset_held0_mv + offset_held1_mv)/2
let hysteresis_signed_mv = (offset_held0_mv - offset_held1_mv)/2
let hysteresis_mv = abs(hysteresis_signed_mv)
echo "offset_held0_mv = $&offset_held0_mv"
echo "offset_held1_mv = $&offset_held1_mv"
echo "offset_mv = $&offset_mv"
echo "hysteresis_signed_mv = $&hysteresis_signed_mv"
echo "hysteresis_mv = $&hysteresis_mv"
quit
.endc
.end
