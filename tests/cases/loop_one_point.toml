# The first sizing of dor8_1 alone, for a trial of the loop's drawing stages.

[loop]
class_passes = 3
route_iterations = 100

[grid]
pulldown_w = [0.5]
footer_w = [0.66]
precharge_w = [0.5]
keeper_w = [0.22]
keeper_l = [0.13]
out_n_w = [0.45]
out_p_w = [0.9]
