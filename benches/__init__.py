"""wimtrimfilter benches"""
