from ipolate.runs import new_run
