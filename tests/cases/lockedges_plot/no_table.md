No table here.
