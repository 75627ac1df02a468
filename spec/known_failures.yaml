# Rows of the frozen spec table that fail today, each with the reason and its open issue.
# Only the CI gate (`make test`) reads this list: a listed row's FAIL prints as XFAIL and does not stop
# CI; a listed row that passes again fails CI until it is taken off. `make check` and `make signoff`
# never read it: they judge every row against its limit. A limit is never changed here.
# Format:  ROW_ID: "issue N: what fails, by how much, at which corner"
B7: "issue 4: on the extracted block clk_l->q degrades 20.6-24.1 % (limit 20 %; floorplan tg, 16 Dec); LS6 (3.8 nA), B1 fail post-layout at typical (LS2, LS3, B2 setup, FF9 at slow)"
