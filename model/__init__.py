"""Behavioural model of alnsmc's digital and analog loops, fitted to block simulations at one corner."""
