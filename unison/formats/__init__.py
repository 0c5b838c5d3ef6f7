# File format readers
