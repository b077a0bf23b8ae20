# the three definitions of setup and hold, each written as a library of its own
NAMES = ("slope", "pushout", "passfail")
BUILT = NAMES
