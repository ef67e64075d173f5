# An explicit null, not an empty file
null
