# ----------------------------------------------------------------------------
# model.mk  -  model records and band tables, outside CI
# ----------------------------------------------------------------------------
RECORDS         := build/records
RECORD_CORNERS  := tt,ss_cold,ss_hot,ff_cold
RECORD_TEMPS    := -20,5,30,55,80,105
RECORD_SUPPLIES := 1.62,1.71,1.80,1.89,1.98
TABLE_CORNERS   := tt,ss_cold,ff_cold
RECORD_SIM      := signoff sim benches/records.toml model_bands --samples 0 -j 3

.PHONY: model_records band_tables

# Every code at vtune 0.2, 0.7 and 1.2 V at each locked corner, and code 8
# at vtune 0.7 V against temperature at typical process and 1.8 V, and
# against supply at typical process and 27 C.
model_records: coil extract $(PYTHON)
	$(RECORD_SIM) --corner $(RECORD_CORNERS) --out $(RECORDS)/corners
	$(RECORD_SIM) --corner tt --at temp=$(RECORD_TEMPS) --out $(RECORDS)/temperature
	$(PYTHON) -m model.records records $(RECORDS)/corners --corners $(RECORD_CORNERS) \
	    --output doc/records
	$(PYTHON) -m model.records records $(RECORDS)/temperature --temperature \
	    --output doc/records/temperature_tt.csv
	$(RECORD_SIM) --corner tt --at vdd=$(RECORD_SUPPLIES) --out $(RECORDS)/supply
	$(PYTHON) -m model.records records $(RECORDS)/supply --supply \
	    --output doc/records/supply_tt.csv

# Band tables of the band-check testbench
band_tables: coil extract $(PYTHON)
	$(RECORD_SIM) --corner $(TABLE_CORNERS) --out $(RECORDS)/tables
	$(PYTHON) -m model.records tables $(RECORDS)/tables --corners $(TABLE_CORNERS) \
	    --output tests/cases
