sulharmix model bench, trim steps at this corner from the end codes of each trim
* The model bench runs this control section on the circuit of the trim_steps bench, in place of its own.

.control
set num_threads=1
set numdgt=10

* one trim at +15 and then -16 with the other at the reset code, the mean step as trim_steps takes it
let trim_db = vector(4) * 0
let trim_deg = vector(4) * 0
let runs = 0
foreach trim gain phase
  foreach code 15 -16
    let unsigned = $code - 32 * floor($code / 32)
    let bit = 0
    while bit < 5
      let level = supply * (floor(unsigned / 2^bit) - 2 * floor(unsigned / 2^(bit + 1)))
      let number = bit
      alter @v{$trim}{$&number}[dc] = $&level
      let bit = bit + 1
    end
    let runs = runs + 1
    alter @vmark[acmag] = $&runs
    ac lin 1 16meg 16meg
    if abs(mag(v(mark)) - runs) > 1e-6
      echo "error: the .ac of $trim code $code did not run"
      quit 1
    end

    * Q against I, the phase negative where Q lags
    let ratio = (v(ifqp) - v(ifqn)) / (v(ifip) - v(ifin))
    let slot = runs - 1
    let trim_db[slot] = db(ratio)
    let trim_deg[slot] = ph(ratio) * 180 / pi
    destroy $curplot
  end

  let bit = 0
  while bit < 5
    let number = bit
    alter @v{$trim}{$&number}[dc] = 0
    let bit = bit + 1
  end
end

let trim_gain_step_db = (trim_db[0] - trim_db[1]) / 31
let trim_gain_phase_deg = (trim_deg[0] - trim_deg[1]) / 31
let trim_phase_gain_db = (trim_db[2] - trim_db[3]) / 31
let trim_phase_step_deg = (trim_deg[2] - trim_deg[3]) / 31
echo "trim_gain_step_db = $&trim_gain_step_db"
echo "trim_gain_phase_deg = $&trim_gain_phase_deg"
echo "trim_phase_gain_db = $&trim_phase_gain_db"
echo "trim_phase_step_deg = $&trim_phase_step_deg"
.endc
.end
