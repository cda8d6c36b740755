"""Tunvik 25 Gb/s NRZ transmitter slice: link model, measurements and bench scripts."""
