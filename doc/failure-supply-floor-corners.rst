.. ---------------------------------------------------------------------------
.. failure-supply-floor-corners.rst    dead-circuit floor missing new corners
.. ---------------------------------------------------------------------------

Dead-circuit floor missing new corners
======================================

Every bench judges the circuit dead below 70% of its expected supply current.
That current was a table keyed by corner name inside the measurement package.
When ss_hot and ff_cold were added to the corners, every bench stopped with
"no expected supply current for corner 'ss_hot'" before it printed a figure.

The table is now design data beside the benches, ``benches/supply.toml``, with
a value for each corner of the lock. A test reads the corners of
``signoff/tia.limits.toml`` and fails when one of them has no value there, so a
corner added later is caught by pytest and not by a bench run.
