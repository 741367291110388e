[project]
name = "altbeam-case"
version = "0.1.0"
dependencies = ["numpy", "altbeam-absent-distribution>=1.0"]
