Replica delay chain too slow
============================

The first replica delay chain used 0.42/0.5 um inverters, and each tap stage took about 600 ps once the
mux and the output buffer were added. SAE_REQ then came far later than the access budget allows.

The chain is now four 0.42/0.25 um inverters with the fast tap after two stages and the low tap after four.
The derivation is in the replica design note.
