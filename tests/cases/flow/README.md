Short report files in the formats that the OpenROAD flow writes (flow/run.sh), read by the known-answer tests in tests/test_flow.py.
