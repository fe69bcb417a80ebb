lithe_gain swing: largest differential output at 1 % THD, 100 kHz, mid and maximum gain, wide mode
.include $ROOT/benches/drive.inc
.option method=gear reltol=1e-4 klu

.control
set num_threads=1
optran 0 1 1 100n 200u 0

foreach control 0 0.5
  set name = mid
  if $control > 0
    set name = max
  end
  alter vctl dc = $control
  alter @vinp[sin] = [ 0 0 100k ]

  * GAIN AT 100 kHz
  ac lin 1 100k 100k
  let gain = abs(v(outp) - v(outn))
  let input = 0.15/gain
  set input_text = "$&input"

  * SEARCH FOR 1 % THD
  * Each step is a run of the THD testbench's measure at one input level. Two
  * levels that bracket -40 dB are interpolated in log amplitude, or halved in
  * log amplitude when the same end of the bracket has moved twice, because the
  * THD bends up sharply near clipping. A level within 0.25 dB of -40 dB ends the
  * search. Before a bracket exists, the level moves as HD3 would, 40 dB a
  * decade, by at most a factor of 3.
  set below_input = 0
  set below_thd = 0
  set above_input = 0
  set above_thd = 0
  set found = 0
  set last_side = 0
  set result = 0
  let step = 0
  while step < 8
    set step_text = "$&step"
    let side_peak = $input_text/2
    alter @vinp[sin] = [ 0 $&side_peak 100k ]
    tran 50n 100u 50u 50n
    let out = v(outp) - v(outn)
    linearize out
    let phase = 2*pi*1e5*time
    let h1 = 2*sqrt(mean(out*cos(phase))^2 + mean(out*sin(phase))^2)
    let h2 = 2*sqrt(mean(out*cos(2*phase))^2 + mean(out*sin(2*phase))^2)
    let h3 = 2*sqrt(mean(out*cos(3*phase))^2 + mean(out*sin(3*phase))^2)
    let h4 = 2*sqrt(mean(out*cos(4*phase))^2 + mean(out*sin(4*phase))^2)
    let h5 = 2*sqrt(mean(out*cos(5*phase))^2 + mean(out*sin(5*phase))^2)
    let thd_db = db(sqrt(h2^2 + h3^2 + h4^2 + h5^2)/h1)
    let out_mvpp = 2*h1*1e3
    echo "step $step_text: input $input_text V, THD $&thd_db dB, output $&out_mvpp mVpp"

    if abs(thd_db + 40) < 0.25
      set found = 1
      set result = "$&out_mvpp"
      break
    end
    set side = 2
    if thd_db < -40
      set side = 1
      set below_input = "$input_text"
      set below_thd = "$&thd_db"
    else
      set above_input = "$input_text"
      set above_thd = "$&thd_db"
    end
    let repeated = 0
    if $side = $last_side
      let repeated = 1
    end
    set last_side = $side

    if $below_input > 0 and $above_input > 0
      let share = (-40 - $below_thd)/($above_thd - $below_thd)
      if repeated = 1
        let share = 0.5
      end
      let next = exp(ln($below_input) + share*(ln($above_input) - ln($below_input)))
    else
      let factor = 10^((-40 - thd_db)/40)
      if factor > 3
        let factor = 3
      end
      if factor < 0.33
        let factor = 0.33
      end
      let next = $input_text*factor
    end

    * The input is held to 1 V peak differential.
    if $below_input >= 1
      break
    end
    if next > 1
      let next = 1
    end
    set input_text = "$&next"
    let step = $step_text + 1
  end

  * A search that did not end prints no figure.
  if $found = 1
    echo "{$name}_mvpp = $result"
  else
    echo "no $name swing: 1 % THD was not found"
  end
end
.endc
.end
