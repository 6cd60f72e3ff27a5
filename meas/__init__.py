"""Measurement code of squarewave-driver.

A missing or garbled input raises MeasureError, which ends the run with a non-zero exit.
"""
