# Compliance assertions in the logic bench's slow sweep

The logic bench's sweep of the reference from 20 to 30 MHz on the slow corner's fitted bands fired the model's compliance assertion (vctrl below 0.25 V with the loop closed) 5 times on the first-cut ring and 57 times on the new band plan (logic bench, model and RTL). The sweep used the filter of the plan's loop budget (R1 12 k, C2 0.8 pF), while the drawn filter had moved to R1 13.2 k and C2 about 2.3 pF with its loads. With the smaller C2 the pump pulses of the pull-in after a release swung vctrl past the compliance edge, where the slow corner's lock points sit close to the low end of the window.

The bench's nominal loop now takes the filter as drawn. The slow sweep then passed with no assertion (logic bench, model and RTL).
