* TRIM SEARCH
* The pins step through the 64 codes in Gray order, one pin a step, so each code
* starts from the last code's operating point, and the gain at each code is the
* incremental gain between -0.5 mV and +0.5 mV of differential input at mid
* control, as in the law testbench. The nearest of the 64 gains to 8.0 dB is the
* found code, so the search needs no monotonic law. The sweeps run at search_temp,
* which the deck sets, and the corner's own temperature is kept in corner_temp.
* The search must be the deck's first analysis, since its rising sweep is read
* back as the plot dc1.
set corner_temp = $temp
option temp=$search_temp

* Two sweeps, t = 0 up through the codes of index 0 to 31 and t = -32 down through
* those of index 63 to 32, so that the two pins of 16 and 32 units only ever lower
* the string's resistance. Raising it by a quarter or more in one step lost Newton
* convergence at tt and fell back to an operating point from scratch. Each sweep
* starts one index early, on the same code, and drops that index.
dc vinp -0.25m 0.25m 0.5m vtrim_index -1 31 1
let rising = v(outp) - v(outn)
dc vinp -0.25m 0.25m 0.5m vtrim_index 64 32 -1
let falling = v(outp) - v(outn)

* code of each Gray index
let index = vector(64)
let bit0 = floor((index + 1)/2) - 2*floor(floor((index + 1)/2)/2)
let bit1 = floor((index + 2)/4) - 2*floor(floor((index + 2)/4)/2)
let bit2 = floor((index + 4)/8) - 2*floor(floor((index + 4)/8)/2)
let bit3 = floor((index + 8)/16) - 2*floor(floor((index + 8)/16)/2)
let bit4 = floor((index + 16)/32) - 2*floor(floor((index + 16)/32)/2)
let bit5 = floor((index + 32)/64) - 2*floor(floor((index + 32)/64)/2)
let code_of_index = bit0 + 2*bit1 + 4*bit2 + 8*bit3 + 16*bit4 - 32*bit5

* gain of each Gray index
let index_gain = vector(64)
let step = 0
while step < 32
  let index_gain[step] = db(abs(dc1.rising[2*step + 3] - dc1.rising[2*step + 2])/1m)
  let index_gain[63 - step] = db(abs(falling[2*step + 3] - falling[2*step + 2])/1m)
  let step = step + 1
end

* gain by code, t = -32 first
let trim_code = vector(64) - 32
let trim_gain = vector(64)
let trim_index_of_code = vector(64)
let step = 0
while step < 64
  let position = code_of_index[step] + 32
  let trim_gain[position] = index_gain[step]
  let trim_index_of_code[position] = step
  let step = step + 1
end

* nearest code to 8.0 dB
let distance = abs(trim_gain - 8.0)
let nearest = vecmin(distance)
let found_position = -1
let step = 0
while step < 64
  if distance[step] = nearest
    if found_position < 0
      let found_position = step
    end
  end
  let step = step + 1
end
let found_code = found_position - 32
let found_index = trim_index_of_code[found_position]
let residual_db = trim_gain[found_position] - 8.0

* range and steps
let range_low_db = trim_gain[0] - trim_gain[32]
let range_high_db = trim_gain[63] - trim_gain[32]
let steps = trim_gain[1,63] - trim_gain[0,62]
let step_min_db = vecmin(steps)
let step_max_db = vecmax(steps)
let carry_step_db = trim_gain[32] - trim_gain[31]
let top_step_db = trim_gain[63] - trim_gain[62]
setscale trim_code
print trim_gain
echo "found_code = $&found_code"
echo "residual_db = $&residual_db"
let untrimmed_db = trim_gain[32]
echo "untrimmed_db = $&untrimmed_db"
echo "range_low_db = $&range_low_db"
echo "range_high_db = $&range_high_db"
echo "step_min_db = $&step_min_db"
echo "step_max_db = $&step_max_db"
echo "carry_step_db = $&carry_step_db"
echo "top_step_db = $&top_step_db"
