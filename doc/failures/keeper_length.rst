Shorter keeper slowed the replica
=================================

The keeper's gate is a load on SO, so the keeper was first shortened from 1.0 um to 0.5 um, halving that
gate. Its current then doubled. On a data bitline it fights the selected cell for longer before SO turns it
off, and in the energy run's split the column's unassigned energy (short-circuit and keeper current) grew
by about as much as the smaller gate saved. In the replica the two keepers slowed the replica bitline near the
detector's trip: the model's tap term (replica bitline at the trip to SAE_REQ) was 0.80 ns at ss, 1.62 V and
85 C with point 20's cell, and with it the access and the lead of SAE over the data bitline grew. With the
1 um keeper it is 0.53 ns there, on the narrower cell picked later (point 5, ``signoff sim signoff/sram16x16.toml
access --corner ss --at mode=1 --at vdd=1.62 --at temp=85``).

The keeper is back at 0.42/1.0 um. The replica's two keepers, one for each replica cell, are now one device of
0.84/1.0 um in the place of the sense stage's keeper, so that the replica's first slice matches the sense
stage's in length; the cell-to-keeper ratio is unchanged, and netgen compares parallel devices as one.
