# ----------------------------------------------------------------------------
# model.mk  -  model records and band tables, outside CI
# ----------------------------------------------------------------------------
RECORDS         := build/records
RECORD_CORNERS  := tt,ss_cold,ss_hot,ff_cold
RECORD_TEMPS    := -20,5,30,55,80,105
TABLE_CORNERS   := tt,ss_cold,ff_cold
RECORD_SIM      := signoff sim benches/records.toml model_bands --samples 0 -j 3

.PHONY: model_records band_tables

# Every code at vtune 0.2, 0.7 and 1.2 V at each locked corner, and code 8
# at vtune 0.7 V against temperature at typical process and 1.8 V.
model_records: coil extract $(PYTHON)
	$(RECORD_SIM) --corner $(RECORD_CORNERS) --out $(RECORDS)/corners
	$(RECORD_SIM) --corner tt --at temp=$(RECORD_TEMPS) --out $(RECORDS)/temperature
	$(PYTHON) -m model.records records $(RECORDS)/corners --corners $(RECORD_CORNERS) \
	    --output doc/records
	$(PYTHON) -m model.records records $(RECORDS)/temperature --temperature \
	    --output doc/records/temperature_tt.csv

# Band tables of the band-check testbench
band_tables: coil extract $(PYTHON)
	$(RECORD_SIM) --corner $(TABLE_CORNERS) --out $(RECORDS)/tables
	$(PYTHON) -m model.records tables $(RECORDS)/tables --corners $(TABLE_CORNERS) \
	    --output tests/cases
