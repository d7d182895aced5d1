# Trim solve took the I arm at mid qtrim

With the network fitted for flat quadrature and the coupled followers, the trim at ss_hot
chose qtrim 3 and left 3.5 degrees of quadrature error at 2.4 GHz, where the solver had
predicted 2.0 degrees, and the band-edge error after trim rose to 4.7 to 5.4 degrees
(`signoff sim signoff/ammvec.toml trim --corner ss_hot --at temp=-40,85 --at
vdd=1.62,1.98`, commit 6b31488, extracted core).

Cause: the procedure measured codes 0 and 16 at mid qtrim only and formed every qtrim's
quadrature from that I arm. The Q bank loads the input node that both arms share, so a
qtrim step turns the I arm too, by about 1.5 degrees a code at ss_hot. The quadrature of
a qtrim code other than 4 was then wrong by that turn. The same states measured directly
(codes 0, 8, 16 and 24 at qtrim 3 and mid gain trims) read 5.85 degrees, where the solver
had assumed 4.31.

Fix: the procedure measures codes 0 and 16 at every qtrim as well, 60 cardinal states in
place of 46, and takes both arms at the same qtrim. A known-answer test in
`tests/test_trim.py` turns both arms together by 3 degrees a code and checks that the
solver still finds the planted null, which the old solver missed. On the same circuit the
trim then chose qtrim 4 at ss_hot, and the worst rms phase error after trim fell from
3.22 to 2.66 degrees (commit abe73c8). The network fit imitates the same solve.
