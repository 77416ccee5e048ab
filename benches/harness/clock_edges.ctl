* rising edges of the ip's clock in the last transient, the first at first_edge, one every clock_period
let clock_edges = floor((time[length(time) - 1] - first_edge) / clock_period) + 1
echo "clock edges: $&clock_edges"
