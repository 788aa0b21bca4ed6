# bench noise: .save and the noise analysis

What failed: with `.save v(out)` ngspice said "no data saved for Noise
analysis; analysis not run". With `.save onoise_spectrum inoise_spectrum` it
ran, but the per-device parts (onoise_r.xdut...xr1.rbody, ...) were gone.

Cause: a .save list limits the noise plot to what it names; v(out) is no
noise vector.

Fix: the noise deck has no .save (one frequency point: the plot is small).
