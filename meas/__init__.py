"""Measurement code of squarewave-driver: post-processing of the benches' ngspice output.

Each module reads what its deck wrote into $SIGNOFF_DIR and prints the bench's figures as
'name = number' in the unit of the locked row. A missing or garbled input raises MeasureError,
which ends the run with a non-zero exit, so a check that can't run fails.
"""
