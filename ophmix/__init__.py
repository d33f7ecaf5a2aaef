"""Ophmix measurement code: ngspice raw files, conversion gain and wake-up time."""
