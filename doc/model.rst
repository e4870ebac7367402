Real-number model
=================

``model/sram16x16.sv`` is a SystemVerilog model of the macro for system simulation. It has the macro's
pins, with VDD as a ``real`` input, stores 16 words of 16 bits, and puts a read word on Q after an access
time that it computes from its parameters and VDD. Every parameter is a ``real`` without a usable
default, so an instance that leaves one out stops with ``$fatal``.

Behaviour
---------

- A write or read of a whole word happens at the rising edge of CLK with EN high. Q holds through write
  and idle cycles.
- Q is X from power-up until the first read that follows the first clocked idle cycle. An access before
  that idle cycle prints an error and, for a write, leaves every word unknown.
- A MODE change outside an idle cycle (EN low at this edge and the last one), MODE at 1 below 1.62 V, or
  VDD outside the mode's range prints an error and puts X on Q. A write under those conditions loses its
  word.
- A change of A, EN or WE inside the setup window before CLK, or of D inside it before a write, prints an
  error. An access whose kind is in doubt reads X or spoils the addressed word.
- A change of A, EN or WE inside the hold window after a write spoils the written word and the new one.
  A change of D inside it spoils the written word. Both put X on Q.
- An access less than the cycle time after the previous access prints an error and is treated like a
  setup violation.

Read access
-----------

The access is the sum of the terms of the self-timed read path::

    t_access = T_LAUNCH + T_WORDLINE + C_RBL (VDD - V_TRIP) / I_READ + T_TAP(MODE) + T_SAE_Q

==================  ====  ==========================================================================
Parameter           Unit  Meaning and the testbench that measures it
==================  ====  ==========================================================================
T_LAUNCH_NS         ns    CLK at the pin to RD at 50% (read row testbench)
T_WORDLINE_NS       ns    RD to the replica row's wordline at 50%, at the far end of the row (read row)
C_RBL_FF            fF    capacitance of the replica bitline, from its impedance at 1 GHz (replica DC)
V_TRIP              V     input level of the replica's detector where its output crosses VDD/2
                          (replica DC)
I_READ_UA           uA    net current of the two replica cells against their keeper, averaged over
                          the bitline's swing from VDD down to V_TRIP (replica DC)
T_TAP_FAST_NS       ns    detector trip to SAE_REQ in fast mode (read row, fast-mode runs)
T_TAP_LOW_NS        ns    the same in low mode (read row, low-mode runs)
T_SAE_Q_NS          ns    SAE_REQ at 50% to the slowest Q bit at 50%, rising or falling in a cut
                          column and in the drawn column at the far end (read row)
T_SETUP_*_NS        ns    setup of the inputs in each mode (input timing page)
T_HOLD_*_NS         ns    hold of the inputs in each mode (input timing page)
T_CYCLE_*_NS        ns    shortest cycle in each mode (input timing page)
==================  ====  ==========================================================================

The parameters hold at one corner and temperature. VDD enters the bitline term alone, so an instance
follows the supply near the condition its parameters were taken at.

Access testbench
----------------

The sign-off bench ``access`` (``python3 model/characterise.py``) gives both the transistors' read access
and the model's error against it, so the critical path is simulated once at each condition of the rows
fast_access, low_access, model_fast and model_low. It runs from the corner header and netlist that
sign-off gives it (the drawn column and replica extracted, ctrl and the decoder schematic):

1. ``model/replica_dc.sp`` finds V_TRIP by a DC sweep of the detector, I_READ by sweeping the bitline of
   the two selected replica cells with the same sweep and averaging its current from VDD down to
   V_TRIP, and C_RBL from the bitline's impedance.
2. ``model/read_row.sp`` runs reads of rows 14 and 15 on ctrl, the decoder, the replica and the columns,
   with the detector trip set to the measured V_TRIP, and measures the launch, the wordline, the tap and
   SAE to Q.
3. The model reads a written word in Icarus with these parameters, and the testbench takes the time
   from CLK to Q.
4. The access deck (``benches/access.sp``) runs on the critical-path level, and its access time, the
   slowest Q bit of a falling and a rising read, is the transistors' figure.

The testbench prints every parameter, ``model_access_ns``, ``t_access_ns`` (the transistors' access)
and ``model_error_pct``, the absolute difference over the transistors' figure. A missing, failed or
garbled measure stops it with an error.

Accuracy
--------

The table gives the model testbench at every condition of the rows model_fast (1.62 V) and
model_low (1.35 V) in the clean-clone CI run of commit 624790a. The limit is 10%.

==========  ==========  ========  ==========  ===============  ==========
Corner      Mode        Temp.     Model       Extracted        Error
                                                critical path
==========  ==========  ========  ==========  ===============  ==========
tt          fast        -20 C     1.950 ns    2.029 ns         3.88%
tt          fast        85 C      1.905 ns    1.992 ns         4.35%
ss          fast        -20 C     2.397 ns    2.490 ns         3.75%
ss          fast        85 C      2.310 ns    2.407 ns         4.03%
ff          fast        -20 C     1.635 ns    1.698 ns         3.69%
ff          fast        85 C      1.620 ns    1.685 ns         3.83%
snfp        fast        -20 C     1.952 ns    2.045 ns         4.57%
snfp        fast        85 C      1.955 ns    2.060 ns         5.08%
fnsp        fast        -20 C     2.047 ns    2.121 ns         3.47%
fnsp        fast        85 C      1.907 ns    1.971 ns         3.25%
tt          low         0 C       3.372 ns    3.517 ns         4.12%
tt          low         70 C      3.052 ns    3.185 ns         4.19%
ss          low         0 C       4.406 ns    4.584 ns         3.88%
ss          low         70 C      3.880 ns    4.037 ns         3.88%
ff          low         0 C       2.658 ns    2.766 ns         3.92%
ff          low         70 C      2.459 ns    2.566 ns         4.17%
snfp        low         0 C       3.412 ns    3.576 ns         4.57%
snfp        low         70 C      3.210 ns    3.372 ns         4.81%
fnsp        low         0 C       3.686 ns    3.825 ns         3.62%
fnsp        low         70 C      3.101 ns    3.215 ns         3.56%
==========  ==========  ========  ==========  ===============  ==========

The model reads 0.06 to 0.18 ns early at every condition. Its bitline term assumes a constant read
current into a bitline that is already at full swing when the replica row opens, but the replica
wordline is still rising at that time, and the read current falls as the bitline drops. The transient
takes two to three times the term (``bitline_transient_ns`` against ``bitline_ns`` in each run's log). The
difference stays inside the 10% limit because the bitline is a small part of the access.
