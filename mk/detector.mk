# ----------------------------------------------------------------------------
# detector.mk  -  detector mismatch record, outside CI
# ----------------------------------------------------------------------------
.PHONY: detector_mismatch_record

# 100 mismatched detector instances at tt through the nominal follower law
detector_mismatch_record: extract $(PYTHON)
	$(PYTHON) -m model.detector --count 100 --seed 1 --output doc/records/detector_mismatch.csv
