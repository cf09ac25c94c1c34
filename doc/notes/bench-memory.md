# Conditions runs killed for memory

The `conditions` bench once ran its two trim searches side by side, and then its four held reads, to shorten CI. A whole-macro hold-and-read run holds about 2.1 GB. With signoff's eight benches running at once, up to twelve such runs ran together and outgrew the machine's 23 GB. The kernel killed two of them, one margin sample and one conditions read at ss_cold, and the signoff run ended in SIGNOFF FAIL with errors on read_margin, static_trim_errors and static_trim_margin.

The bench runs one simulation at a time again. The next whole run through `.ci/run` ended SIGNOFF OPEN.
