met = ["no_such_row"]
