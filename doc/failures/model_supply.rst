Model held at the lowest supply of each mode
=============================================

The model's parameter sets were each measured at one corner, at the mode's lowest supply (1.62 V or
1.35 V) and one temperature end, and VDD entered the model only through its bitline term. That term is
under a tenth of the access and grows with VDD, while the launch, wordline, tap and SAE-to-Q terms are
gate delays that shrink by about a third from 1.62 V to 1.98 V. The model therefore read a little
slower as the supply rose, and the macro much faster. The rows model_fast and model_low ran only at the
lowest supplies, each with parameters measured in the same run, so they could not see it.

Judged as shipped, with the set of its corner, mode and nearer temperature end, the model missed the
new rows at every supply above the lowest (``signoff sim signoff/sram16x16.toml access`` at commit
88e83a2, extracted column and replica):

==========================  ==========  =============  ======
Condition                   Model       Critical path  Error
==========================  ==========  =============  ======
ff, 1.98 V, 85 C, fast      1.746 ns    1.317 ns       32.6%
tt, 1.8 V, 27 C, fast       2.110 ns    1.734 ns       21.7%
==========================  ==========  =============  ======

A second, smaller fault was in the critical-path level. Its 15 cut columns carried the sense stage and
write driver as bare schematics, so SAE, PRE_B, WCLK, WDEN and the critical row's wordlines lacked the
drawn wire of fifteen columns (1.71 fF of SAE, 0.61 fF of WCLK and 1.28 fF of read wordline a column in
the extraction). SAE rose 86 ps later on the whole macro than on the level at ss, 1.62 V and -20 C, and
the level read 5% fast (2.659 ns against 2.806 ns on the same stimulus and step). The same missing load
made WCLK early, so the input timing page gave D's hold 0.357 ns in fast mode where the macro needs
over 0.40 ns; the input timing page gives the figures bisected again on the corrected level.

Fix
---

- Each parameter set now covers one process corner and both modes, with every term at the lowest and
  top supply of the mode, at its cold and hot end. The model interpolates between them in supply and
  then in temperature (``TEMP_C``), delays in their rate. The access rows run every corner at those
  ends, so one sign-off run fills every set, and the rows at the typical corner's own point check the
  interpolation.
- Each cut column carries the drawn column's extracted wire on every net it keeps (``make levels`` runs
  the extraction first). On the access testbench's stimulus at its 0.05 ns step the level and the whole
  macro now differ by 0.4% (ss, 1.62 V, -20 C: 2.794 ns against 2.806 ns; tt, 1.8 V, 27 C: 1.810 ns
  against 1.817 ns).
- The delay terms come from the critical path's own reads, not from a separate read-row testbench
  with its own estimated wires.
- The bench ``access_macro`` runs the access deck on the whole macro, and the rows model_macro_fast and
  model_macro_low hold the shipped model to it.

The checkerboard was tried first as the whole-macro reference, since it runs anyway, but its 0.5 ns
largest step moves read edges by several percent: at tt, 1.8 V and 27 C its worst read took 1.940 ns,
where the same macro read in 1.817 ns with a 0.05 ns step and in 1.776 ns with 0.01 ns (the failure note
on read timing that moves with the solver's tolerance gives the same cause). The rows therefore take
the access deck's step on both levels.

In the clean-clone CI of commit 48b7676 the shipped model is within 1.34 to 2.72% of the critical path at
all 42 conditions of the model rows and within 1.68% (ff, 1.98 V, 85 C) and 2.02% (ss, 1.35 V, 0 C) of
the whole macro, reading early at each. The model page gives each row.
