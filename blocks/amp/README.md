# amp — see ../README.md
