"""Ulox: a SKY130 standard-cell library on a 2.38 um row."""
