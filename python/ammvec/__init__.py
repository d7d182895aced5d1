"""ammvec: vector-sum phase shifter, trim procedure and measurements."""
