cd . && python3 -m model.bench
