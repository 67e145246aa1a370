met = ["ldo_startup"]
