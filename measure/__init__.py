"""Measurement code of Poise-Rail: reads the benches' ngspice data files and prints figures
as `name = number` lines. thd.py: THD by coherent FFT; settle.py: follow and start-up
settling; sweep.py: common-mode sweeps (gm, UGF, CMRR, phase margin); tables.py: reading."""
