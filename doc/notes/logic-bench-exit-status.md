# Logic bench: failed cases read as a crash

The logic bench's make rule printed its figures and then exited with status 1 whenever a case
failed. signoff reads a command that exits non-zero as one that crashed, and a crash is no catch,
so the planted lock detector fault, which makes the pump-dead cases fail, could not have been
caught by the logic_bench row. The rule now ends with status 0 once every bench has built, run to
its end and printed its figures exactly once, and the logic rows judge failures and
unknown_outputs. A bench that does not build or finish still fails the rule. In the whole run the
faults check counted the lock detector fault as caught.
