# haald_lin test cases

Small sweep files read by tests/test_haald_lin.py, and one step file of the model bench
read by tests/test_model.py. The ladders with a known
answer (bow, binary weights, orderings) and the other error cases are made by
the tests themselves in a temporary folder.

| file | what | expected |
|---|---|---|
| ngspice_bow.txt | 256 codes, descending, ngspice `%.8e` numbers with tabs, `*` and `#` comments and blank lines; I(k) = 1 uA + k 2 uA + a k (255 - k), a = 0.25 LSB / 16256 | inl_lsb 0.25, dnl_lsb 254 x 0.25 / 16256, step_min_lsb 1 - dnl_lsb |
| truncated.txt | codes 0 to 199 only | rejected: codes 200-255 missing |
| garbled_line.txt | line 102 reads `101 2.03e-04e` | rejected: not a number, line 102 |
| duplicate_code.txt | code 17 given again on line 61 | rejected: code 17 given twice |
| model_step_garbled.txt | the model bench's step figures, line 3 with a unit after its number | rejected: unparsed line |
