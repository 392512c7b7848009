"""wimtrimfilter trim and measurement"""
