* laota: inverting gain stage of -4, the pins a user sees

.subckt laota vdd vss vdd33 en iref in_p in_n out_p out_n
xota vdd vss vdd33 en iref sum_p sum_n out_p out_n out_p out_n pair_src pair_src well well well well laota_ota
xrnet vss in_p in_n sum_p sum_n out_p out_n laota_rnet
.ends laota
