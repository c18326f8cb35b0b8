# stand-in run file, only its presence is read
