# startup — see ../README.md
