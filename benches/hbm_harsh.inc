* HARSH HBM NETWORK
* The 2 kV tester network at the harsh edge of the HBM standard: 2 ns 10-90% rise and 1.48 A
* peak into a short. Both values are those that the hbm_calibration bench finds by its search,
* rounded, and the rows on its harsh_peak_a and harsh_rise_ns hold this file to that edge.
.param hbm_harsh_resistance = 1311
.param hbm_harsh_inductance = 1.311u
