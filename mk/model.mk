# Records of the model that are too long for CI, each a text table and a picture in build/model
MODEL_SOURCES = $(wildcard model/*.py) circuit/int_bp.sp circuit/int_lp.sp
MODEL_RECORDS = response thd noise

.PHONY: model-records $(addprefix model-,$(MODEL_RECORDS))

model-records: $(addprefix model-,$(MODEL_RECORDS))

$(addprefix model-,$(MODEL_RECORDS)): model-%: build/model/%.txt

build/model/%.txt: $(MODEL_SOURCES)
	$(PYTHON) -m model.records $* --out build/model || { rm -f $@; exit 1; }
