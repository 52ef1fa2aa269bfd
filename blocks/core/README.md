# core — see ../README.md
