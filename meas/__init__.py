"""finestep-dac measurement code: glitch area, INL/DNL by superposition, wake-up time.

Each module is a post script (python3 meas/NAME.py ...) that reads what a deck wrote in $SIGNOFF_DIR and an
importable function; any input it cannot read or decide raises MeasError (the script exits non-zero).
"""
