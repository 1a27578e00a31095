set cells {}
