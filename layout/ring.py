# Substrate ring of a spiral

# clearance between a spiral's marker and its ring, and the ring's width
SPIRAL_RING_GAP = 2.0
SPIRAL_RING_WIDTH = 1.0
