* Clock-to-output delays

* A deck includes this inside its .control section, in the plot of its transient, with half
* (the threshold) defined and four variables set: cq_clock names the clock node, cq_sense is 1
* for rising and -1 for falling clock edges, cq_outputs lists the output nodes and cq_name
* prefixes the figures, and cq_window is the longest delay accepted. Each output crossing is timed from the last clock edge before it, and
* one that comes more than cq_window seconds after that edge, or before any edge, stops the
* deck, because it belongs to the other clock edge.

let cq_np = length(time)
let cq_sense = $cq_sense
let cq_window = $cq_window
let cq_low = 1
let cq_high = -1
let cq_count = 0

* find the clock edges once
let cq_clock_v = vector(1)
let cq_clock_v = v($cq_clock)
if length(cq_clock_v) ne cq_np
  echo "error: clock_to_q: no clock node $cq_clock"
  quit 1
end
let cq_edge_t = vector(cq_np)*0
let cq_edges = 0
let cq_i = 1
while cq_i < cq_np
  let cq_y0 = (cq_clock_v[cq_i - 1] - half)*cq_sense
  let cq_y1 = (cq_clock_v[cq_i] - half)*cq_sense
  if cq_y0 < 0
    if cq_y1 >= 0
      let cq_t0 = time[cq_i - 1]
      let cq_edge_t[cq_edges] = cq_t0 + (time[cq_i] - cq_t0)*cq_y0/(cq_y0 - cq_y1)
      let cq_edges = cq_edges + 1
    end
  end
  let cq_i = cq_i + 1
end
if cq_edges < 1
  echo "error: clock_to_q: $cq_clock has no edge of sense $&cq_sense"
  quit 1
end

* time every output crossing from the clock edge before it
foreach cq_node $cq_outputs
  let cq_out_v = vector(1)
  let cq_out_v = v($cq_node)
  if length(cq_out_v) ne cq_np
    echo "error: clock_to_q: no output node $cq_node"
    quit 1
  end
  let cq_i = 1
  while cq_i < cq_np
    let cq_y0 = cq_out_v[cq_i - 1] - half
    let cq_y1 = cq_out_v[cq_i] - half
    if cq_y0*cq_y1 < 0
      let cq_t0 = time[cq_i - 1]
      let cq_t = cq_t0 + (time[cq_i] - cq_t0)*cq_y0/(cq_y0 - cq_y1)
      let cq_k = 0
      let cq_last = -1
      while cq_k < cq_edges
        if cq_edge_t[cq_k] <= cq_t
          let cq_last = cq_edge_t[cq_k]
        end
        let cq_k = cq_k + 1
      end
      let cq_delay = cq_t - cq_last
      if cq_last < 0
        echo "error: clock_to_q: $cq_node changes before the first clock edge"
        quit 1
      end
      if cq_delay > cq_window
        echo "error: clock_to_q: $cq_node changes $&cq_delay s after the last clock edge"
        quit 1
      end
      if cq_delay < cq_low
        let cq_low = cq_delay
      end
      if cq_delay > cq_high
        let cq_high = cq_delay
      end
      let cq_count = cq_count + 1
    end
    let cq_i = cq_i + 1
  end
end
if cq_count < 1
  echo "error: clock_to_q: no output changes"
  quit 1
end

* report in ps
let cq_low_ps = cq_low*1e12
let cq_high_ps = cq_high*1e12
echo "{$cq_name}_min_ps = $&cq_low_ps"
echo "{$cq_name}_max_ps = $&cq_high_ps"
echo "{$cq_name}_edges = $&cq_count"
