# Link model around the Verilated logic
