"""Measurements on lapwing-sar simulation results."""
