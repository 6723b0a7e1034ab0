# Local gain read as zero at the window's top

The first run of the new vco bench printed gain_ratio_min = 0 at tt. The sweep points are shares of vdd, and
0.7 × 0.7 V comes out in floating point a hair below the ladder's VH of 0.49 V. The point was then taken as
inside the window, and the segment from it to VH was about 1e-17 V long, so the two interpolated frequencies
were equal and the local slope was zero. The gain ratios now skip sweep points within 5 mV of either window
end, and a test feeds exactly these shares.
