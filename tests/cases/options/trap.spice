.options method=trap reltol=1e-4
