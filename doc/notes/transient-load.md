# Transient load took the followers out of class A

The first 2.4 GHz transient through the decoder showed the 45 degree codes 2.5 to
3 dB weaker than the cardinal ones and slowly recovering within each 3 ns window,
while AC analysis of the same states agreed within 0.3 dB.

Cause: the bench loaded each output with 50 ohm to ground behind a 100 pF DC block.
A code step moves the routed current into the shared loads from 15 to 22 units, which
steps the output common mode by about 150 mV. Through the DC block that step pushed
about 3 mA into each follower output, more than its 2 mA sink, so the followers cut
off until the block recharged (5 ns).

Fix: the transient and compression benches load the outputs with 100 ohm
differential and no common-mode path, as the next stage does. The S-parameter benches
keep their 50 ohm single-ended ports, where no step occurs. A real next stage with a
common-mode termination would see the same step, so its input network should be
checked against it when that stage is designed.
