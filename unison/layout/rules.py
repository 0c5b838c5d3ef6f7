# Kit rule values for the back end

from functools import cache

from unison import kit


@cache
def nm(rule):
    # Read each rule once, as the search asks for the same few values many thousand times
    return kit.rules().nm(rule)
