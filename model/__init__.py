"""Behavioural model of varve_core and its fit to block simulations."""
