proc placeholder {} {}
