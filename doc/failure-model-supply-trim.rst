.. ---------------------------------------------------------------------------
.. failure-model-supply-trim.rst    model supply missed the trim's current
.. ---------------------------------------------------------------------------

Model supply missed the trim's current
======================================

With the trim in the TIA, model_idd failed at every corner, 2.7 to 3.3 %
against 2 %: the model's supply current came from the OTA's own bench, the
bias and the core, and the DAC and comparator draw about 1.5 % and 2 % more.
The model's fit now adds the supply of the DAC and comparator alone, idle at
the code of zero current (benches/model/trim.sp); at ff_hot the row reads
0.0014 %.
