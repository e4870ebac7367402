Input timing cases convicted by each other
==========================================

The setup and hold testbenches run all eight cases of a figure in one deck, each case with its own edge
offset, and a wrong read convicts the case that it belongs to. Three of the setup reads also relied on a
word that another case had to write. The en_fall read expected the word of the en_rise write, the
a_fall read the word of the second a_rise write, and the en_rise write started from the word of the
d_fall write. When one of these cases failed, the other one failed with it, or passed when it should
not have. Two address cases also wrote a word onto row 0 that row 0 already held, so a write to both
rows went unseen. In the setup run at ff, 1.98 V and 85 C, en_fall failed in every run in which en_rise
failed (EN rising 340 ps to 640 ps after CLK), and its bisection ended near 0.3 ns of setup although EN
falling at the clock edge was never tried with en_rise passing.

Each case now starts from words written just before it at the normal timing, and row 0 holds the other
word before an address write edge. The deck script refuses a plan in which a missed edge goes unseen or
convicts another case. It runs the plan on an ideal memory with each test edge missed in every way it
can be (an address that selects the other row or both rows, data from the other side of the edge, an
EN or WE level that reaches ctrl's input registers, the write clock gate or both), alone and in pairs,
and the reads must convict exactly the cases missed.

The run that showed it was stopped, and every figure on the input timing page comes from the
testbenches with the restored words.
