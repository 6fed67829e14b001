# Each case runs make size with its words. A refused case must exit 2 with the
# first line on stderr starting with its message and print nothing on stdout.
# A passing case must exit 0 and print every line of its output.

[[case]]
name = "published"
words = ["BETA=100", "RS=50", "F=2.45e9"]
status = 0
output = ["ls_nh = 0.380", "emitters = 100", "replica_units = 2", "ic_ma = 5.031"]

[[case]]
name = "ls_with_suffix"
words = ["BETA=100", "RS=50", "F=2.45e9", "LS=1n"]
status = 0
output = ["ls_nh = 1.000", "emitters = 100", "ic_ma = 4.848"]

[[case]]
name = "ls_in_henry"
words = ["BETA=100", "RS=50", "F=2.45e9", "LS=0.2e-9"]
status = 0
output = ["ls_nh = 0.200", "ic_ma = 5.054"]

[[case]]
name = "lowest_values"
words = ["BETA=10", "RS=10", "F=1e8", "LS=10p"]
status = 0
output = ["ls_nh = 0.010", "emitters = 200"]

[[case]]
name = "highest_values"
words = ["BETA=1000", "RS=200", "F=2e10", "LS=5n"]
status = 0
output = ["ls_nh = 5.000", "emitters = 100"]

[[case]]
name = "beta_huge"
words = ["BETA=1e300", "RS=50", "F=2.45e9"]
status = 2
message = "make size: BETA = 1e300 is outside 10 to 1000"

[[case]]
name = "beta_tiny"
words = ["BETA=1e-300", "RS=50", "F=2.45e9"]
status = 2
message = "make size: BETA = 1e-300 is outside 10 to 1000"

[[case]]
name = "beta_half"
words = ["BETA=0.5", "RS=50", "F=2.45e9"]
status = 2
message = "make size: BETA = 0.5 is outside 10 to 1000"

[[case]]
name = "beta_just_over"
words = ["BETA=1000.1", "RS=50", "F=2.45e9"]
status = 2
message = "make size: BETA = 1000.1 is outside 10 to 1000"

[[case]]
name = "beta_garbled"
words = ["BETA=abc", "RS=50", "F=2.45e9"]
status = 2
message = "make size: BETA must be a number, not 'abc'"

[[case]]
name = "rs_huge"
words = ["BETA=100", "RS=1e300", "F=2.45e9"]
status = 2
message = "make size: RS = 1e300 is outside 10 to 200 ohm"

[[case]]
name = "rs_tiny"
words = ["BETA=100", "RS=1e-300", "F=2.45e9"]
status = 2
message = "make size: RS = 1e-300 is outside 10 to 200 ohm"

[[case]]
name = "f_huge"
words = ["BETA=100", "RS=50", "F=1e300"]
status = 2
message = "make size: F = 1e300 is outside 0.1 to 20 GHz"

[[case]]
name = "f_negative"
words = ["BETA=100", "RS=50", "F=-2.45e9"]
status = 2
message = "make size: F = -2.45e9 is outside 0.1 to 20 GHz"

[[case]]
name = "f_in_ghz"
words = ["BETA=100", "RS=50", "F=2.45"]
status = 2
message = "make size: F = 2.45 is outside 0.1 to 20 GHz"

[[case]]
name = "f_not_finite"
words = ["BETA=100", "RS=50", "F=nan"]
status = 2
message = "make size: F must be finite, not 'nan'"

[[case]]
name = "ls_without_unit"
words = ["BETA=100", "RS=50", "F=2.45e9", "LS=1"]
status = 2
message = "make size: LS = 1 is outside 0.01 to 5 nH"

[[case]]
name = "ls_too_large"
words = ["BETA=100", "RS=50", "F=2.45e9", "LS=10n"]
status = 2
message = "make size: LS = 10n is outside 0.01 to 5 nH"

[[case]]
name = "ls_empty"
words = ["BETA=100", "RS=50", "F=2.45e9", "LS="]
status = 2
message = "make size: LS must be a number in henry"

[[case]]
name = "ls_garbled"
words = ["BETA=100", "RS=50", "F=2.45e9", "LS=1u"]
status = 2
message = "make size: LS must be a number in henry"

[[case]]
name = "unknown_variable"
words = ["BETA=100", "RS=50", "F=2.45e9", "CORNER=tt"]
status = 2
message = "make size: unknown variable CORNER: it takes BETA, RS, F and optionally LS"

[[case]]
name = "misspelt_variable"
words = ["BETA=100", "RS=50", "FREQ=2.45e9"]
status = 2
message = "make size: unknown variable FREQ"

[[case]]
name = "beta_missing"
words = ["RS=50", "F=2.45e9"]
status = 2
message = "make size: BETA is missing: make size BETA=100 RS=50 F=2.45e9"

[[case]]
name = "rs_missing"
words = ["BETA=100", "F=2.45e9"]
status = 2
message = "make size: RS is missing"

[[case]]
name = "f_missing"
words = ["BETA=100", "RS=50"]
status = 2
message = "make size: F is missing"

[[case]]
name = "beta_empty"
words = ["BETA=", "RS=50", "F=2.45e9"]
status = 2
message = "make size: BETA is missing"

[[case]]
name = "beta_from_the_environment"
words = ["RS=50", "F=2.45e9"]
environment = { BETA = "100" }
status = 2
message = "make size: BETA is missing"
