PYTHON ?= python3

.PHONY: model-test

model-test:
	$(PYTHON) -m pytest -q tests/test_spectrum.py tests/test_model.py tests/test_agreement.py
