"""Measurements of the dactyl benches: post scripts that signoff runs after each deck
(`python3 -m meas.NAME`), reading the waveforms in $SIGNOFF_DIR and printing "name = value" figures.
"""
