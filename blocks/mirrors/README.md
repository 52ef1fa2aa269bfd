# mirrors — see ../README.md
