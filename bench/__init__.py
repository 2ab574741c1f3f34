"""The independent ngspice bench: its own decks (bench/decks/), its own Liberty reader and
its own measurement code.  It shares no code with ondivra.characterize or ondivra.liberty;
it reads the Liberty files only as a user would.
"""
