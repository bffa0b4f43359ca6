# Includes a file that is not there
include = "tests/cases/crossings/nothing_here.toml"
