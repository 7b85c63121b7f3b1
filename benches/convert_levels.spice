* ============================================================================
* convert_levels.spice   input levels of the convert testbench
* ============================================================================
* Fractions of VREFH - VREFL in frame order. Frames 0 to 7 take l1 to l8, the
* levels that the line is fitted to. Frames 8 to 13 take e1 to e6, the middle
* of codes 3 LSB either side of codes 256, 512 and 768, judged against the
* same line. The post scripts read this file, so every value must be a plain
* number.
.param fitted = 8 judged = 14
.param l1 = 0.9186 l2 = 0.0442 l3 = 0.7938 l4 = 0.1696
.param l5 = 0.6684 l6 = 0.2941 l7 = 0.5440 l8 = 0.4186
.param e1 = 0.74755859375 e2 = 0.24755859375 e3 = 0.50341796875
.param e4 = 0.75341796875 e5 = 0.25341796875 e6 = 0.49755859375
