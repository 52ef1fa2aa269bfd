# tile — see ../README.md
