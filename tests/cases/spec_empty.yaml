# Comments only, no content
