[project]
name = "altbeam-case"
dependencies = ["numpy", "scipy"
