# Read one Liberty file with OpenSTA (omen_strike/liberty/check.py, check_opensta).
# The file is named by the environment variable OMEN_STRIKE_LIB; the last line
# printed marks that read_liberty returned.
read_liberty $::env(OMEN_STRIKE_LIB)
puts "omen-strike: read_liberty done"
