"""wimtrimfilter datasheet plots"""
