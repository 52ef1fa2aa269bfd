# sink — see ../README.md
