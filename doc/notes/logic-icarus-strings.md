# Test selection in Icarus

The bench first selected its test with a case statement on a string read by $value$plusargs. Under Icarus 13, vvp printed "%load/v error: Net arg not a signal" and ran the reset test for every selection, which still ended with `failures = 0`. The plusarg is now read into a packed vector of 16 characters, an unknown test name counts as a failure, and pytest requires exactly one `failures =` line from every run.
