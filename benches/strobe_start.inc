* Strobe start and pad peak

* A deck includes this inside its .control section, in the plot of its transient, with half
* (the receiver output threshold) defined and five variables set: ss_pin_t and ss_pin_c name
* the receiver's input nodes, ss_out its output, and ss_pad_t and ss_pad_c the two pads. The
* pair must start parked with DQS_t low by at least 100 mV at the pins, so that the first
* crossing at the pins is the first strobe edge.

let ss_np = length(time)

* read the five nodes
let ss_pin_t = vector(1)
let ss_pin_c = vector(1)
let ss_out = vector(1)
let ss_pad_t = vector(1)
let ss_pad_c = vector(1)
let ss_pin_t = v($ss_pin_t)
let ss_pin_c = v($ss_pin_c)
let ss_out = v($ss_out)
let ss_pad_t = v($ss_pad_t)
let ss_pad_c = v($ss_pad_c)
if length(ss_pin_t) ne ss_np or length(ss_pin_c) ne ss_np or length(ss_out) ne ss_np
  echo "error: strobe_start: a receiver node is missing"
  quit 1
end
if length(ss_pad_t) ne ss_np or length(ss_pad_c) ne ss_np
  echo "error: strobe_start: a pad node is missing"
  quit 1
end

* check that the pair starts parked
let ss_diff = ss_pin_t - ss_pin_c
let ss_start_mv = 1000 * ss_diff[0]
if ss_diff[0] > -0.1
  echo "error: strobe_start: the pins start $&ss_start_mv mV apart, not parked with DQS_t low"
  quit 1
end

* find the first crossing at the pins
let ss_preamble = -1
let ss_i = 1
while ss_i < ss_np
  if ss_diff[ss_i] >= 0
    let ss_t0 = time[ss_i - 1]
    let ss_preamble = ss_t0 + (time[ss_i] - ss_t0) * ss_diff[ss_i - 1] / (ss_diff[ss_i - 1] - ss_diff[ss_i])
    break
  end
  let ss_i = ss_i + 1
end
if ss_preamble < 0
  echo "error: strobe_start: the pins never cross"
  quit 1
end

* count receiver output edges before it
let ss_edges = 0
let ss_i = 1
while ss_i < ss_np
  if time[ss_i] > ss_preamble
    break
  end
  if (ss_out[ss_i - 1] - half) * (ss_out[ss_i] - half) < 0
    let ss_edges = ss_edges + 1
  end
  let ss_i = ss_i + 1
end

* take the highest voltage of each pad
let ss_pad_t_max = vecmax(ss_pad_t)
let ss_pad_c_max = vecmax(ss_pad_c)
let ss_pad_max = ss_pad_t_max
if ss_pad_c_max > ss_pad_t_max
  let ss_pad_max = ss_pad_c_max
end
let ss_preamble_ns = 1e9 * ss_preamble
echo "strobe_start_mv = $&ss_start_mv"
echo "strobe_preamble_ns = $&ss_preamble_ns"
echo "pre_preamble_edges = $&ss_edges"
echo "strobe_pad_t_max_v = $&ss_pad_t_max"
echo "strobe_pad_c_max_v = $&ss_pad_c_max"
echo "strobe_pad_max_v = $&ss_pad_max"
