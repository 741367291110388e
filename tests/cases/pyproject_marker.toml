[project]
name = "altbeam-case"
version = "0.1.0"
dependencies = ["numpy", "tomli; python_version < '3.11'"]
