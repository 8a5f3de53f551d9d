# The RF row (switch, junction, stage one, stage two) runs along the top with its coil and line
# pins. A TopMetal2 ground trunk and a Metal5 supply trunk run under it, one over the other, and
# the drivers, the bias and the decoupling sit below. Control and bias lines cross the trunks on
# TopMetal1, between the two.
TRUNK = (-16.0, -8.0)  # y span of both trunks
TOP_TRUNK = (-15.5, TRUNK[1])  # TopMetal1 over the Metal5 supply trunk, clear of the y = -18 bias lines
