# IBIS FILE
IBIS_BUILD := build/ibis

.PHONY: ibis ibis-check

# The file is committed; rerun this whenever the pad, termination or bias cells change.
ibis: setup extracted
	$(PYTHON) ibis/generate.py --build $(IBIS_BUILD)

# The file's impedance against the return_loss circuit at its three corners
ibis-check: setup extracted
	for corner in tt ss_hot ff_cold; do \
	  signoff sim $(CONFIG) ibis_check --corner $$corner --out $(IBIS_BUILD)/check_$$corner || exit 1; done

# Golden data of the file's AMI test configurations, from the library that make ami builds;
# rerun whenever the model, the logic or the tt corner data change.
.PHONY: ami-test-configurations
ami-test-configurations: setup ami
	$(PYTHON) ibis/test_configurations.py
