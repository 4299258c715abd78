cd . && python3 -m model.convert
