# dvcc_filter datasheet plots

.PHONY: plots

# datasheet plots through signoff at tt, slow and fast, with the extracted core
plots: rtl layout
	python3 doc/plots/make_plots.py
