"""SRAM block: 8T line-buffer SRAM on sg13_lv devices (6T storage + decoupled 2T read port)."""
