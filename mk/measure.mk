# measurement code and its tests

.PHONY: measure-deps measure-test

measure-deps:
	$(PYTHON) -m pip install numpy pytest matplotlib klayout

measure-test:
	$(PYTHON) -m pytest -q tests/test_measure.py tests/test_post.py tests/test_ngspice.py tests/test_plot.py
