Gate-delay table timed the wrong edge
=====================================

The delay measurement of the tables expected a rising first input edge, but the shaping inverter in front
of each gate under test makes it fall, so the first delays paired the wrong edges. gm/ID taken as a plain
numeric derivative was also 3% off on an exponential test current.

The measurement now finds the input's first edge in either direction, and gm/ID is the slope of ln ID. Both
cases have tests with known answers.
